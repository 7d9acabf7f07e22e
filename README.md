# Gonlane

Gonlane is a fractional-N clock generator for a SKY130 serial receiver. It multiplies a 100 MHz reference to 600 to
800 MHz and delivers eight phases, 45 degrees apart, to the lane samplers. A 7-bit HK-MASH 1-1-1 modulator dithers
the divider, so the output is (N + F/127) times the reference with N = 6, 7 or 8 and F = 0 to 126. Every analog block
is a transistor schematic on the SKY130 kit, and the logic is synthesisable SystemVerilog that is co-simulated with
the transistors through ngspice's d_cosim and Verilator.

```
ref_clk --> pfd --up/dn--> cp_i --> C_I ---------------------------> ring8.vint
                   \-----> cp_p --> R_P || C_P --> R_3/C_3 --------> ring8.vprop
ring8 nodes 0..7 --> phase_buf 0..7 --> lane samplers
ring8 node 0 --> ninth phase_buf (fvco) --> mmd (D = N + y) --> clk_div --> pfd, logic
logic: registers, HK-MASH (clk_div), lock detector
```

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an extracted layout.
The figures are from the whole CI run of commit 21c45c7 (`bash .ci/run` on a clean clone with an empty HOME, every
block on its schematic), and the CI run of commit 1e48ad9 printed the same figures and added phase_spacing and
ring8_range. doc/results.md holds the table of 1e48ad9. Rows not met stand in signoff/pending, which CI prints.

ring8 is drawn in Magic and passes DRC and LVS in its own configuration (signoff/ring8.toml), but its extracted
netlist runs at 0.44 of the schematic, so the loop's benches still simulate the schematic with wire estimates and
the drawn ring's rows are pending (doc/layout.rst, doc/ring.rst). A resize for the drawn wiring, with differential
phase buffers, was built at commits 2b92a1f to 314f32a and left the product at commit 517ef82 until it keeps the loop's rows.

| row | limit | figure (tt, ss, ff) | bench |
|---|---|---|---|
| range_low | at most 600 MHz | 325.9, 232.4, 559.7 MHz | ring |
| range_high | at least 800 MHz | 1180.7, 934.6, 1811.4 MHz | ring |
| band_overlap | at least 2 % | 7.17, 3.35, 11.47 % | ring |
| ring_drift (project) | at most 100 ppm | 0.7 ppm (tt) | ring, 2 us at fixed controls |
| ring_start (project) | at most 2 us | 196.6, 197.4, 197.0 ns | ring, supply ramp with no initial condition |
| ref_spur | at most -35 dBc | -99.9, -101.1, -103.8 dBc | pump, ring gain measured |
| ref_spur_mismatch | at most -35 dBc | -83.3 dBc, worst of 10 samples at tt | pump |
| cp_i_match (project) | at most 5 % | 3.51 %, worst of 10 samples at tt | pump_match |
| divider_ratios | 0 wrong | 0, 0, 0 | mmd, 1.2 GHz |
| divider_top (project) | 0 wrong | 0, 0, 0 | mmd, 1.1 times the ring's top |
| bias_start | at most 2 us | 0.79, 0.83, 0.75 us from the ramp's start | bias |
| preset_settle (project) | at most 1 % | 0.26, 0.31, 0.19 % | lpf, 320 ns hold |
| vref_margin (project) | at least 45 deg | 67.0, 73.9, 64.5 deg | lpf_vref, filter reference loop gain |
| bandwidth_low | at least 0.7 MHz | 0.963, 1.148, 0.945 MHz | model at the calibrated codes |
| bandwidth_high | at most 1.6 MHz | 1.204, 1.581, 1.398 MHz | model at the calibrated codes |
| phase_margin | at least 50 deg | 55.0, 52.9, 57.7 deg | model at the calibrated codes |
| lock_time | at most 20 us | 15.66, 15.65, 15.72 us | model, sequencer counts from the RTL |
| jitter | at most 15 ps | 12.9 ps rms, estimate (tt) | model |
| fom (stretch) | at most -201 dB | -211.4 dB, estimate (tt) | model |
| fractional_spur (stretch) | at most -40 dBc | -64.0, -63.2, -61.7 dBc | model, every carry fed back |
| lock_every_corner | at most 200 ps | 68.3, 73.7, 93.6 ps | settle (behavioural ring and divider fitted at the corner) |
| lock_every_corner_frequency | at most 100 ppm | 15.3, 1.2, 11.7 ppm | settle |
| lock_flag | 1 | 1, 1, 1 | settle, logic co-simulated |
| lock_typical | at most 200 ps | 73.8 ps (tt) | loop, whole run on transistors, logic co-simulated |
| lock_typical_frequency | at most 100 ppm | 48.0 ppm (tt) | loop |
| power | at most 65 mW | 4.29 mW (tt) | loop |
| lock_count | 0 | 0, 0, 0 | loop: whole run at tt, ten cycles started in lock at ss and ff |
| lock_sign | 0 | 0, 0, 0 | loop |
| model_agreement | at most 20 % | 7.5, 2.8, 5.5 % | loop against the model, pump offsets from the model's own block run |
| monitor_count | at most 1 count | 0.82 counts | logic bench on the models |
| reference_loss, no_band | 1 | 1, 1 | logic bench on the models |
| reset_known | 0 unknown | 0 | reset test, Icarus |
| phase_spacing | at most 6 ps | missed, 29.90 to 78.08 ps over 20 samples (tt, schematic) | phases, pending |
| ring8_range (ring8, project) | at least 4 % over 570 to 840 MHz | missed, -37.79, -50.9, -5.51 % (extracted, layout of 160eb6e) | ring, range mode, pending |
| route_clean, setup_slack, hold_slack | 0 violations, slack at least 0 | not built (no flow yet) | pending |

## Using it

| command | what it does |
|---|---|
| `make` | writes the netlists from the schematics, draws the ring's layout, builds the co-simulated logic and runs the settling bench at tt_27C_1v80, printing each ngspice run's progress (about 10 minutes) |
| `make layout` | draws ring8 in Magic (layout/ring8.tcl) into build/layout/ring8.gds |
| `make check` | the test command: builds, then runs the measurement and logic tests |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make sweep` | the whole transistor loop at ss and ff with a long settling time, outside CI; writes doc/sweep.rst |
| `bash .ci/run` | what CI runs on a clean clone |

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice 45 (with d_cosim),
xschem, Verilator 5, Icarus Verilog, Magic, netgen, KLayout and the SKY130 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic a block |
| spice/ | the levels above the blocks (ring8, the IP top), hand-written |
| layout/ | the Magic script that draws ring8, and the script that draws its picture |
| rtl/ | the logic |
| cosim/ | the wrapper that co-simulates the logic in ngspice |
| benches/ | the block and loop testbenches |
| tools/ | measurement code used by the benches |
| model/ | the loop model |
| signoff/ | the sign-off configurations (gonlane.toml for the IP, ring8.toml for the drawn ring), the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
