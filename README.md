# Onest

Onest is the pin buffer of the 10-bit voltage DAC in a SKY130 microcontroller.
It is a three-stage CMOS amplifier, used as an inverting buffer of gain -1, that
drives the DAC pin (up to 200 pF in parallel with 10 kOhm) from a single 1.62 to
1.98 V supply over -40 to 85 C. Compensation is current-buffer Miller
compensation (Cm from the output into the low-impedance node cb of the folded
cascode) merged with a parallel Rz-Cz network at the first-stage output, after
"Ultra-area-efficient three-stage amplifier using current buffer Miller
compensation and parallel compensation", Block-level design.

```
              +------------------------ Cm 0.45 pF -------------------------+
              | cb                                                          |
 inp ---> [ onest_input  ] --o1--+--> [ onest_second ] --o2--> [ MP, GmL ]--+--> out
 inn ---> [ Gm1, Gma     ]       |    [ Gm2, 1:4     ]                      |
                                 +---------------------------> [ MN, Gmf ]--+
                                 |                          (onest_output)
                           [ onest_rzcz ]  Rz-Cz to vdd
 [ onest_bias ]  1 uA sunk at ibias -> vbn, vcn, vbp, vcp, vab
```

| Block | Contents |
|---|---|
| onest_bias | bias and cascode voltages from the 1 uA reference, class-AB replica vab |
| onest_input | folded cascode with nfet_01v8_lvt pair, degenerated bottom mirror, current buffer M8 at cb |
| onest_second | M11 on o1 into a 1:4 PMOS mirror against a 16 uA sink, poly resistor RO at o2 |
| onest_output | MP (48 units) from o2, MN (12 units of M11) from o1, minimum-current loop MS, ML, MD |
| onest_rzcz | Rz 6.4 kOhm (res_high_po) in series with Cz 1.8 pF (cap_mim_m3_1), o1 to vdd |
| onest | the five leaves, Cm (cap_mim_m3_1) and the estimated wire loads |

Leaf cells are xschem schematics in `cells/`; the top cell is hand-written SPICE
(`cells/onest.spice`).

## Results at typical

Schematic simulation with estimated wire loads, tt, 1.8 V, 27 C, from
`make results` (the run of `signoff run signoff/onest.toml` on this tree). No
layout exists yet, so no figure comes from an extracted netlist.

| Row | Limit | tt | Status |
|---|---|---|---|
| dc_gain (150 pF, 0.9 V) | at least 90 dB | 108.8 dB | met |
| gbw (200 pF) | at least 2 MHz | 3.31 MHz | met |
| phase_margin (20/200 pF, 0.4/0.9/1.4 V) | at least 45 deg | 32.5 deg at 200 pF, 0.4 V; 51.9 at 200 pF, 0.9 V | missed |
| thd (1 Vpp, 10 kHz) | at most -66 dB | -55.3 dB | missed |
| settling (1 V step, worse edge) | at most 4 us | 3.61 us | met |
| offset_sigma (30 samples) | at most 3 mV | 2.53 mV | met |
| quiescent_current | at most 90 uA | 76.8 uA | met |
| comp_cap | at most 3 pF | 2.32 pF (2.25 pF of MIM, 73 fF of wire-load estimates) | met |
| function_tt | at most 1.76 mV | 0.059 mV | met |
| function | at most 1.76 mV | 0.059 mV | met |
| startup | at most 50 us | 0.27 us | met |
| model_agreement | at most 15% | no model yet | not measured |
| gbw_stretch (stretch) | at least 4 MHz | 3.31 MHz | missed |
| model_thd_stretch (stretch) | at most -75 dB | no model yet | not measured |

The project adds its own rows in `signoff/onest.toml`:

| Row | Limit | tt | Status |
|---|---|---|---|
| gain_margin (20/200 pF, 0.4/0.9/1.4 V) | at least 6 dB | 11.8 dB | met |
| step_ring (10 mV step, 20/200 pF, 0.4/1.4 V) | at most 0.1 mV | 0.040 mV | met |
| inner_margin (Cm loop broken at Cm) | at least 30 deg | 16.1 deg at 20 pF, 1.4 V | missed |
| output_current (least MP or MN current in the 1 V step) | at least 8 uA | 0.12 uA | missed |

Every corner of the same run is in `build/signoff/onest/spec/table.md`. Each
missed row stands in `signoff/pending` with its worst figure and its cause, and
`doc/design_notes.rst` records how the first cut got here. The pole-zero table
of the reference's transfer function against the .ac response is
`doc/pole_zero.txt` (`make pz`), and `doc/datasheet.rst` carries the ports,
the application circuit and the plots of the loop gain and the steps at tt
(`make plots`).

## Use

```
make results    # sign-off run; prints every row's figure at tt
make test       # netlists and the project's tests (what .ci/run calls)
```

Both need ngspice, xschem, the SKY130 kit under `PDK_ROOT`, Python 3 with the
packages in `requirements.txt`, and `signoff`, the project's sign-off tool.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
This first cut ends in SIGNOFF OPEN: everything that fails is on the pending list.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols, top cell |
| benches/ | ngspice decks of the benches, post scripts in benches/post/ |
| signoff/ | configuration, locked limits, pending list |
| tools/ | pole-zero table, plot generator |
| tests/ | tests of the measurement scripts, DC sign test, planted fault |
| doc/ | datasheet, design review, design notes, pole-zero table, plots |
