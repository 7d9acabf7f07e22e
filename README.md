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
The figures are from the whole CI run of commit 4e208d2 (`taskset -c 0,1 bash .ci/run` on a clean clone with an
empty HOME, every block on its schematic), except the whole transistor runs, which `make sweep` made on commit
716db4d at tt and ss and tools/sweep.py on commit 8391890 at ff (doc/loop.rst, section Long runs). Rows not met stand in signoff/pending, which CI prints.

ring8 is drawn in Magic and passes DRC and LVS in its own configuration (signoff/ring8.toml), but its extracted
netlist runs at 0.46 of the schematic, so the loop's benches still simulate the schematic with wire estimates and
the drawn ring's rows are pending (doc/layout.rst, doc/ring.rst). A resize for the drawn wiring, with differential
phase buffers, was built at commits 2b92a1f to 314f32a and left the product at commit 517ef82 until it keeps the loop's rows.

| row | limit | figure (tt, ss, ff) | bench |
|---|---|---|---|
| range_low | at most 600 MHz | 328.2, 227.9, 530.8 MHz | ring |
| range_high | at least 800 MHz | 1191.1, 921.4, 1726.4 MHz | ring |
| band_overlap | at least 2 % | 8.34, 3.81, 12.32 % | ring |
| range_low_ff_hot, range_high_ff_hot, band_overlap_ff_hot (project) | as range_low, range_high, band_overlap | 543.4 MHz, 1701.1 MHz, 12.74 % (ff, 125 C, 1.89 V) | ring, run at 125 C |
| ring_drift (project) | at most 100 ppm | 0.09 ppm (tt) | ring, 2 us at fixed controls |
| ring_start (project) | at most 2 us | 197.4, 197.2, 197.8 ns | ring, supply ramp with no initial condition |
| ref_spur | at most -35 dBc | -97.0, -100.0, -96.1 dBc | pump, ring gain measured |
| ref_spur_mismatch | at most -35 dBc | -81.5 dBc, worst of 10 samples at tt | pump, each sample at cp_i's balance point |
| cp_i_match (project) | at most 5 % | 3.79 %, worst of 10 samples at tt | pump_match |
| divider_ratios | 0 wrong | 0, 0, 0 | mmd, 1.2 GHz |
| divider_top (project) | 0 wrong | 0, 0, 0 | mmd, 1.1 times the ring's top |
| bias_start | at most 2 us | 0.79, 0.83, 0.75 us from the ramp's start | bias |
| preset_settle (project) | at most 1 % | 0.26, 0.31, 0.19 % | lpf, 320 ns hold |
| vref_margin (project) | at least 45 deg | 67.0, 73.9, 64.5 deg | lpf_vref, filter reference loop gain |
| bandwidth_low | at least 0.7 MHz | 0.965, 1.028, 0.770 MHz | model at the calibrated codes |
| bandwidth_high | at most 1.6 MHz | 1.100, 1.454, 0.979 MHz | model at the calibrated codes |
| phase_margin | at least 50 deg | 58.1, 54.4, 55.9 deg | model at the calibrated codes |
| bandwidth_low_ff_hot_1v71, bandwidth_high_ff_hot_1v71, phase_margin_ff_hot_1v71 (project) | as bandwidth_low, bandwidth_high, phase_margin | 1.020 MHz, 1.302 MHz, 51.9 deg (ff, 125 C, 1.71 V) | model, run at 125 C and 1.71 V |
| lock_time | at most 20 us | 15.89, 16.54, 15.89 us | model, registered sequencer counts from the RTL |
| jitter | at most 15 ps | 10.3 ps rms, estimate (tt) | model |
| fom (stretch) | at most -201 dB | -213.3 dB, estimate (tt) | model |
| fractional_spur (stretch) | at most -40 dBc | -64.0, -65.6, -61.6 dBc | model, every carry fed back |
| lock_every_corner | at most 200 ps | 66.9, 53.8, 93.6 ps | settle (behavioural ring and divider fitted at the corner) |
| lock_every_corner_frequency | at most 100 ppm | 10.5, 14.5, 9.2 ppm | settle |
| lock_flag | 1 | 1, 1, 1 | settle, logic co-simulated |
| lock_typical | at most 200 ps | 66.9 ps (tt); whole transistor runs at tt, ss, ff 82.1, 80.4, 104.7 ps | settle at tt, lock flag risen |
| lock_typical_frequency | at most 100 ppm | 10.5 ppm (tt); whole transistor runs at tt, ss, ff 3.5, 21.7, 15.0 ppm | settle at tt |
| power | at most 65 mW | 4.25 mW (tt) | loop, ten cycles on transistors |
| lock_count | 0 | 0, 0, 0 | loop: ten cycles started in lock at every corner |
| lock_sign | 0 | 0, 0, 0 | loop: cp_i, cp_p and the frequency change judged apart |
| model_agreement | at most 20 % | 13.22, 16.62, 13.04 % | loop against the model driven by the run's own sequence, with the filter's transimpedance and the detector's pulses |
| monitor_count | at most 1 count | 0.86 counts | logic bench on the models |
| reference_loss, no_band | 1 | 1, 1 | logic bench on the models |
| logic_* (project) | 1 | every case 1, the word cases and both band-short cases included | logic bench on the models |
| reset_known | 0 unknown | 0 | reset test, Icarus |
| phase_spacing | at most 6 ps | missed, 20.38 to 54.37 ps over 20 samples (tt, schematic) | phases, pending |
| ring8_range (ring8, project) | at least 4 % over 570 to 840 MHz | missed, -34.93, -50.05, -5.14 % (extracted) | ring, range mode, pending |
| route_clean, setup_slack, hold_slack | 0 violations, slack at least 0 | not built (no flow yet); make timing meets every clock without placement | pending |

## Using it

| command | what it does |
|---|---|
| `make` | writes the netlists from the schematics, draws the ring's layout, builds the co-simulated logic and runs the settling bench at tt_27C_1v80, printing each ngspice run's progress (about 10 minutes) |
| `make layout` | draws ring8 in Magic (layout/ring8.tcl) into build/layout/ring8.gds |
| `make check` | the test command: builds, then runs the measurement and logic tests |
| `make timing` | synthesises the logic with Yosys and times it in OpenSTA at the slow corner, outside CI |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make sweep` | the whole transistor loop at tt, ss and ff until the lock flag has risen and the last 0.5 us has settled, outside CI; writes doc/sweep.rst |
| `bash .ci/run` | what CI runs on a clean clone |

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice 45 (with d_cosim),
xschem, Verilator 5, Icarus Verilog, Magic, netgen, KLayout, Yosys and OpenSTA (for make timing) and the SKY130 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is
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
| signoff/ | the sign-off configurations (gonlane.toml for the IP, ring8.toml for the drawn ring), the locked limits, the pending list, and crossings/ring.toml for the ring at corner crossings outside CI |
| doc/ | datasheet, design review table and design notes |
