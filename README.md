# Onest

Version 0.8.0. Licensed under the Apache License 2.0 (`LICENSE`).

Onest is the pin buffer of the 10-bit voltage DAC in a SKY130 microcontroller.
It is a three-stage CMOS amplifier, used as an inverting buffer of gain -1, that
drives the DAC pin (up to 200 pF in parallel with 10 kOhm) from a single 1.62 to
1.98 V supply over -40 to 85 C. Compensation is current-buffer Miller
compensation (Cm from the output into the low-impedance node cb of the folded
cascode) merged with a parallel Rz-Cz network at the first-stage output, after
"Ultra-area-efficient three-stage amplifier using current buffer Miller
compensation and parallel compensation", Block-level design.

```
                 +------------------------- Cm 0.51 pF ----------------------------+
                 | cb                                                       outc   |
 inp ---> [ onest_input ] --o1--+--> [ onest_second ] --o2--> MP (vddo) --+-- out -+
 inn ---> [ Gm1, Gma    ]       |    [ Gm2, x3 / x1 ] --gn--> MN (vsso) --+
          [ local loop  ]       +------------------------------> MF (Gmf) -+
                                |         [ class-AB loop: min(IP, IN) ]
                          [ onest_rzcz ]  Rz-Cz to vss
 [ onest_bias ]  1 uA sunk at ibias -> vbn, vcn, vbp, vcp, vab, van
```

| Block | Contents |
|---|---|
| onest_bias | bias and cascode voltages from the 1 uA reference, replicas vab (MP) and van (MN) |
| onest_input | folded cascode with nfet_01v8_lvt pair, degenerated bottom mirror, current buffer M8 at cb with the local feedback amplifier MG (Gma about 1 mS) |
| onest_second | M11 on o1 into a cascoded PMOS mirror, x3 into o2 (MP gate) and x1 into gn (MN gate), poly resistors RO and RN |
| onest_output | MP (48 units) on o2, MN (16 units) on gn, MF (Gmf) on o1, class-AB loop with a minimum selector and the integrating capacitor CQ |
| onest_rzcz | Rz 3.6 kOhm (res_high_po) in series with Cz 1.4 pF (cap_mim_m3_1), o1 to vss |
| onest | the five leaves and Cm (cap_mim_m3_1) |

Leaf cells are xschem schematics in `cells/`, drawn by hand, with the reason
for each size beside its device. The top cell is hand-written SPICE
(`cells/onest.spice`). The whole core is drawn by one Magic script,
`layout/onest.tcl`: 14569 um2 (signoff's onest.area_um2), against 0.012 mm2
for the reference design in 0.35 um CMOS.

The reference design returns Rz-Cz to the supply that its second stage is
referenced to. Here the second stage's input M11 sits on vss, so Cz returns to
vss: with Cz on vdd, supply ripple at 100 kHz reached the pin at -17 dB.

| Pin | Function |
|---|---|
| vdd, vss | supply and ground of the core |
| vddo | source supply of MP only, tied to vdd |
| vsso | source return of MN and MF only, tied to vss |
| ibias | 1 uA reference, sunk into the cell |
| inp, inn | inputs: inp at 0.9 V, inn the summing node of the gain network |
| out | the DAC pin |
| outc | out-side plate of Cm, tied to out next to the pin |

## Results

All figures are from `signoff run signoff/onest.toml` on the extracted layout
(Magic, capacitance only), at the five corners of the specification, except
where a line says otherwise; the model rows judge the real-number model fitted
to the extracted layout at each corner. `make results` runs it and prints the
tt rows, and `make corner-table` writes every row's least, typical and greatest
value to `doc/corner_table.rst`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| dc_gain (150 pF) | at least 90 dB | 101.9 dB | 94.7 dB, ss_hot | met |
| gbw (200 pF) | at least 2 MHz | 3.08 MHz | 2.44 MHz, ss_hot | met |
| phase_margin (20/200 pF, 0.4/0.9/1.4 V) | at least 45 deg | 56.1 deg | 48.3 deg, ff_hot, 200 pF, 0.9 V | met |
| thd (1 Vpp, 10 kHz) | at most -66 dB | -79.5 dB | -74.8 dB, ff_hot | met |
| settling (1 V step, worse edge) | at most 4 us | 0.92 us | 1.02 us, ss_hot | met |
| offset_sigma (30 samples, tt) | at most 3 mV | 2.24 mV | tt only | met |
| quiescent_current (tt) | at most 90 uA | 75.3 uA | tt only | met |
| comp_cap | at most 3 pF | 2.52 pF | no corner | met |
| function_tt | at most 1.76 mV | 0.12 mV | tt only | met |
| function | at most 1.76 mV | 0.12 mV | 0.29 mV, ss_hot | met |
| startup (to within 1 mV after a 10 us supply ramp) | at most 50 us | 0.10 us | 0.29 us, ss_cold | met |
| model_agreement (model) | at most 15% | 8.9% | 13.9%, ff_hot | met |
| gbw_stretch (stretch) | at least 4 MHz | 3.08 MHz | tt only | missed |
| model_thd_stretch (stretch, model) | at most -75 dB | -98.6 dB | -92.9 dB, ff_hot | met |

The project adds its own rows in `signoff/onest.toml`:

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| gain_margin | at least 6 dB | 8.7 dB | 7.7 dB, ff_cold, 200 pF | met |
| step_ring (10 mV step) | at most 0.1 mV | below 1 nV | 0.18 nV, ss_hot | met |
| step_damping (10 mV step) | at least 0.3 | 0.59 | 0.50, ss_hot | met |
| inner_margin (Cm loop broken at outc) | at least 30 deg | 50.6 deg | 44.8 deg, ff_hot, 20 pF, 0.4 V | met |
| output_noise (1 Hz to 10 MHz) | at most 0.51 mV | 0.81 mV | 0.85 mV, ff_hot | missed |
| output_current (1 V step) | at least 8 uA | 2.6 uA | 1.9 uA, ff_hot | missed |
| ibias_compliance (pin at 1 uA) | at most 1.2 V | 0.74 V | 0.82 V, ss_cold | met |
| model_settling (model, 1 V step) | at most 4 us | 0.91 us | 1.07 us, ss_hot | met |
| model_inl (model, 10-bit ramp) | at most 0.25 LSB | 0.0032 LSB | 0.0056 LSB, ff_hot | met |
| psrr_vdd (out/vdd, 100 kHz) | at most -40 dB | -58.2 dB | -48.5 dB, ss_cold | met |
| psrr_vss (out/vss, 100 kHz) | at most -20 dB | -25.3 dB | -23.1 dB, ss_hot | met |

The mismatch rows run 30 fixed-seed samples of the extracted core at tt and at
the corner where each row is tightest, and 60 for the ring at ss_cold
(`signoff run signoff/onest.toml`):

| Row | Limit | Corner | Least | Mean | Greatest | Status |
|---|---|---|---|---|---|---|
| idle_spread (MP idle current, sigma over mean) | at most 0.15 | tt | | 0.45 | | missed |
| idle_spread_sink (MN and MF, sigma over mean) | at most 0.15 | tt | | 0.45 | | missed |
| quiescent_mismatch | at most 90 uA | tt | 46.9 uA | 75.9 uA | 108.3 uA | missed |
| phase_margin_mismatch (200 pF, 0.9 V) | at least 45 deg | tt | 19.4 deg | 51.5 deg | 65.2 deg | missed |
| | | ff_hot | 27.3 deg | 48.3 deg | 59.4 deg | missed |
| gbw_mismatch (200 pF, 0.9 V) | at least 2 MHz | tt | 0.96 MHz | 2.91 MHz | 3.38 MHz | missed |
| | | ss_hot | 0.72 MHz | 2.14 MHz | 2.65 MHz | missed |
| damping_mismatch (200 pF, 0.9 V) | at least 0.3 | tt | 0.23 | 0.47 | 0.73 | missed |
| inner_mismatch (20 pF, 1.4 V) | at least 20 deg | ff_cold | 40.1 deg | 46.9 deg | 53.0 deg | met |
| ring_mismatch (10 mV step, 20 pF, 1.4 V, 60 samples) | at most 0.1 mV | ss_cold | below 1 nV | below 1 nV | 0.76 nV | met |

The idle current of the output devices is set by a single-unit sense copy of
MN, whose threshold spread moves it by a third or more (`make variance` tables
each device's share). The repairs that held it within 15% are recorded in
`doc/design_notes.rst`; each one lost the inner-loop margin at ss_cold or the
phase margin at ff_hot on the extracted layout, so the circuit keeps today's
control and those mismatch rows stand on the pending list. The inner Cm loop
itself holds in every sample: the current buffer's local loop runs at 10 uA,
so a part whose MN idles several times high no longer oscillates at 20 pF.

A 1.76 mV step (one LSB of the DAC) at 200 pF settles to half an LSB in
0.111 us at tt and 0.135 us at ss_hot (`signoff sim signoff/onest.toml lsb` at
each corner, extracted layout; printed, not a row).

The real-number model (`model/onest.sv`) is fitted by the model bench at each
corner from that corner's transistor runs on the extracted layout (open-loop
AC at 0.4, 0.9 and 1.4 V, DC sweeps of level and load, and the 1 V step), runs
the step in Icarus and Verilator, and runs the 10-bit ramp and the 1 kHz sine
in Verilator. Its records at every corner are in `doc/model_records.rst`
(`make model-records`), and its fit at tt in `model/onest_fit.svh`.

The layout configuration `signoff/onest_layout.toml` ends in SIGNOFF PASS: zero
DRC errors (KLayout deck and Magic's full rules), an LVS match with netgen, and
its supply-current row on the extracted cell. The planted faults are a swapped
input pair and a narrow input tail in the drawn core (caught by the DC transfer
row and by the model's settling row) and a shorted riser (caught by LVS). Each
missed row stands in `signoff/pending` with its worst figure and its cause, and
`doc/design_notes.rst` records how the design got here, with three attempts for
each. The crossings of the specification's ranges that the five corners leave
out are run by `make crossings` (outside CI) and tabled in
`doc/crossings_table.rst`, with notes in `doc/crossings.rst`.

## Use

```
make netlist layout   # leaf netlists and the GDS in build/
make results          # sign-off run; prints every row's figure at tt
make test             # netlists and the project's tests (what .ci/run calls)
make model            # the model's self-checking testbench in Icarus and Verilator
make model-fit        # the model's fit at tt, written to model/onest_fit.svh
make model-records    # the model bench at every corner, tabled in doc/model_records.rst
make corner-table     # every row over the corners, from the last sign-off run
make crossings        # every row at the crossings, outside CI
make variance         # each device's share of the idle-current variance at tt
make pz plots layout-png schematic-png
```

They need ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and
Verilator, the SKY130 kit under `PDK_ROOT`, Python 3 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. `signoff run`
ends with one verdict line, and only SIGNOFF PASS is signed off.
`signoff/onest.toml` ends in SIGNOFF OPEN, because two of the project's own
nominal rows and the mismatch rows are missed: everything that fails is on the
pending list, together with the power-down mode and its controller, which are
not built yet. `make schematic-png` also needs rsvg-convert (Debian's
librsvg2-bin).

The datasheet is `doc/datasheet.rst`: ports with their ranges, operating
conditions, the application circuit, every row with its limit, typical and
worst corner, the real-number model, and the curves. An IP user instantiates
the SPICE top `cells/onest.spice` (with the leaf netlists of `make netlist`),
places the xschem symbol `cells/onest.sym`, or simulates the real-number model
`model/onest.sv` with its fit `model/onest_fit.svh`.

## Files

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols, top cell and its symbol |
| layout/ | Magic script of the core and its procedures, layout picture script |
| model/ | real-number SystemVerilog model, its self-checking testbench, the fit at tt |
| benches/ | ngspice decks of the benches, the model bench's decks in benches/model/, post scripts in benches/post/ |
| signoff/ | configurations (models and the drawn core), locked limits, pending list |
| crossings/ | configuration of the crossings run |
| tools/ | idle-current variance table, pole-zero table, plot generator, crossings, corner and model-record tables |
| tests/ | tests of the measurement and fitting scripts, the model testbench, DC sign test, planted faults |
| doc/ | datasheet, design review, design notes, crossings, corner table, model records, pole-zero table, plots, the output stage's drawing |
