Crossings
=========

The five sign-off corners take the slow and fast process at their own supply
and passive ends. The specification's ranges also allow their crossings, and
``make crossings`` runs every row of ``signoff/onest.toml`` once at nine of
them, outside CI, from ``crossings/onest_crossings.toml``:

- ff at 1.62 V and 85 C with low passives (``ff_low_hot``);
- ss at 1.62 V with low passives at both temperatures (``ss_lowrc_cold``,
  ``ss_lowrc_hot``);
- ff at 1.98 V with high passives at both temperatures (``ff_highrc_cold``,
  ``ff_highrc_hot``);
- sf and fs at 1.62 V and -40 C and at 1.98 V and 85 C, typical passives.

The table below is written by ``tools/crossings_table.py`` from that run, on the
extracted layout. Each cell holds the value with the least margin over the
row's loads and output levels.

.. include:: crossings_table.rst

What the crossings found
------------------------

The last run is on the extracted layout, after Cz moved to vss and the input
stage's cascodes got room at ss_hot.

- The first run, on the schematic, found the inner loop oscillating at fs,
  1.62 V, -40 C, 20 pF and 1.4 V. The cause was a sense copy of MN narrower
  than MN itself, and the fix is in the design notes. That corner now reads
  12.9 degrees of inner margin, short of the project's 30 degrees.
- The inner-loop gain is highest with fast devices, cold, and high Rz and Cm.
  ff with high passives at -40 C reads 6.7 degrees of inner margin at 20 pF and
  1.4 V, and its 10 mV step reads a damping figure of -0.02 there; ss with low
  passives at -40 C reads 26.5 degrees. Every setting of the passives that
  restored 15 degrees at the first of them cost the outer phase margin at
  200 pF at the sign-off corners, below 45 degrees, so the cases are listed and
  not mended.
- ss with low passives at 85 C read 88.2 dB of DC gain before the input
  stage's cascodes got their headroom, and now reads 92.2 dB, above the
  specification's 90 dB.
- The model, fitted at each crossing, misses the transistors' settling time by
  more than 15% at three of them: 26.2% at ss with low passives and -40 C,
  19.8% at ss with low passives and 85 C, and 15.4% at fs, 1.62 V, -40 C. The
  model is delivered with the fits of the five sign-off corners, where it
  holds (14.3% at worst).
- The rows that the sign-off corners already miss (output noise, output
  current) are missed here as well. The mismatch rows run at their own corners
  only and read as at sign-off.

Every other row holds at every crossing.
