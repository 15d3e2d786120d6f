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

- The first run, on the schematic, found the inner loop oscillating at fs,
  1.62 V, -40 C, 20 pF and 1.4 V. The cause was a sense copy of MN narrower
  than MN itself, and the fix is in the design notes. That corner now reads
  13.5 degrees of inner margin, short of the project's 30 degrees, and its
  steps decay.
- The inner-loop gain is highest with fast devices, cold, and high Rz and Cm.
  ff with high passives at -40 C reads 7.1 degrees of inner margin at 20 pF and
  1.4 V, and ss with low passives at -40 C reads 27.1 degrees. The 10 mV steps
  decay at both (damping figure 0.88 and 0.48, no ring 4 us after the step).
  Every setting of the passives that restored 15 degrees at the first of them
  cost the outer phase margin at 200 pF at the sign-off corners, below
  45 degrees, so the cases are listed and not mended.
- ss with low passives at 85 C reads 88.2 dB of DC gain, 1.8 dB under the
  specification's 90 dB. The sign-off corner ss_hot, with high passives, reads
  90.6 dB.
- The rows that the sign-off corners already miss (output noise, output
  current) are missed here as well.

Every other row holds at every crossing.
