Crossings
=========

The five sign-off corners take the slow and fast process at their own supply
and passive ends. The specification's ranges also allow their crossings, and
``make crossings`` runs every row of ``signoff/onest.toml`` once at ten of
them, outside CI, from ``crossings/onest_crossings.toml``:

- ff at 1.62 V and 85 C with low passives (``ff_low_hot``);
- ss at 1.98 V and -40 C with high passives (``ss_high_cold``), where the
  class-AB loop has the range to regulate MN, with its own row of 60
  mismatch samples of the 10 mV step at 20 pF and 1.4 V
  (``ring_mismatch_high_supply``);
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

The last run is on the extracted layout, after the current buffer's local
loop got four times its current and Rz fell to 3.6 kOhm.

- At ss, 1.98 V, -40 C, 15 of 60 mismatch samples oscillated at 20 pF and
  1.4 V before that change, and the nominal part read 5.3 degrees of inner
  margin. Now none of 60 rings (worst 1.9e-7 mV) and the inner margin is
  52.1 degrees. The design notes give the cause and the attempts.
- The same change mends the inner margins that this run used to list: ff with
  high passives at -40 C now reads 50.7 degrees (6.7 before), fs at 1.62 V and
  -40 C 41.3 degrees (12.9), and ss with low passives at -40 C 45.0 degrees
  (26.5). The step damping at the first of them reads 0.79, where it read
  -0.02.
- The first run, on the schematic, found the inner loop oscillating at fs,
  1.62 V, -40 C, 20 pF and 1.4 V. The cause was a sense copy of MN narrower
  than MN itself, and the fix is in the design notes.
- ss with low passives at 85 C read 88.2 dB of DC gain before the input
  stage's cascodes got their headroom, and now reads 92.2 dB, above the
  specification's 90 dB.
- The model, fitted at each crossing, misses the transistors' settling time by
  more than 15% at two of them: 26.1% at ss with low passives and -40 C, and
  15.6% at fs, 1.62 V, -40 C. The model is delivered with the fits of the five
  sign-off corners, where it holds (13.9% at worst).
- The rows that the sign-off corners already miss (output noise, output
  current) are missed here as well. The other mismatch rows run at their own
  corners only and read as at sign-off.

Every other row holds at every crossing.
