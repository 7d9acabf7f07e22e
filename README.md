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
The runs are `signoff sim signoff/gonlane.toml BENCH --corner CORNER` on the schematics of the commits named in the
block documents (doc/ring.rst, doc/pump.rst, doc/mmd.rst, doc/lpf.rst, doc/model.rst, doc/logic-bench.rst,
doc/settle.rst, doc/loop.rst), which also give each run's folder. Rows not met yet stand in signoff/pending, which CI
prints, and doc/results.md holds the table of the last whole sign-off run.

| row | limit | figure (tt, ss, ff) | run |
|---|---|---|---|
| range_low | at most 600 MHz | 325.9, 232.4, 559.7 MHz | ring bench, schematic |
| range_high | at least 800 MHz | 1180.8, 934.7, 1811.8 MHz | ring bench, schematic |
| band_overlap | at least 2 % | 7.16, 3.34, 11.48 % | ring bench, schematic |
| ring_drift (project) | at most 100 ppm | 0.03 ppm (tt) | ring bench, 2 us at fixed controls |
| ring_start (project) | starts from a supply ramp | about 197 ns at every corner | ring bench |
| ref_spur | at most -35 dBc | -120.2, -104.0, -96.1 dBc | pump bench, schematic, ring gain measured |
| ref_spur_mismatch | at most -35 dBc | -84.5 dBc, worst of 10 samples at tt | pump bench |
| cp_i_match (project) | at most 5 % | 3.51 %, worst of 10 samples at tt | pump_match bench |
| divider_ratios | 0 wrong | 0 at every corner | mmd bench, 1.2 GHz |
| divider_top (project) | 0 wrong | 0 at 1429, 1145, 2167 MHz | mmd bench, 1.1 times the ring's top |
| bias_start | at most 2 us | 0.79, 0.83, 0.75 us from the ramp's start | bias bench |
| preset_settle (project) | at most 1 % | 0.26, 0.31, 0.19 % | lpf bench, 320 ns hold |
| bandwidth_low | at least 0.7 MHz | 0.943, 0.994 MHz (tt, ss); ff in the CI run | model bench at the calibrated codes |
| bandwidth_high | at most 1.6 MHz | 1.460, 1.595, 1.427 MHz | model bench at the calibrated codes |
| phase_margin | at least 50 deg | 54.1, 51.2, 58.3 deg | model bench at the calibrated codes |
| lock_time | at most 20 us | 15.66, 15.65, 15.72 us | model bench, sequencer counts from the RTL |
| jitter | at most 15 ps | 12.7 ps rms, estimate (tt) | model bench |
| fom (stretch) | at most -201 dB | -211.5 dB, estimate (tt) | model bench |
| fractional_spur (stretch) | at most -40 dBc | -61.7, -63.0, -61.6 dBc | model bench, modulator with every carry fed back |
| lock_every_corner | at most 200 ps | 70.2, 62.6, 95.4 ps | settling bench (behavioural ring and divider fitted at the corner) |
| lock_every_corner_frequency | at most 100 ppm | 8.2, 13.1, 7.7 ppm | settling bench |
| lock_flag | 1 | 1 at every corner | settling bench, logic co-simulated |
| lock_typical, lock_typical_frequency, power | 200 ps, 100 ppm, 65 mW | 65.0 ps, 75.2 ppm, 4.28 mW (tt) | loop bench at tt, whole run on transistors, logic co-simulated |
| lock_count, lock_sign | 0 | 0 and 0 at every corner | loop bench: whole run at tt, ten cycles started in lock at ss and ff |
| model_agreement | at most 20 % | 26.1 % (tt, missed), 8.9 % (ss), 16.1 % (ff) | loop bench against the model |
| monitor_count | at most 1 count | 0.78 counts, worst of 54 | logic bench on the models |
| reference_loss, no_band | 1 | 1, 1 | logic bench on the models |
| reset_known | 0 unknown | 0 | reset test, Icarus |

The settling-bench figures at tt and ss come from runs in which the preset hold still pulled C_I to V_mid, so the
loop pulled in over the band's own error; a preset start now leaves C_I at its lock voltage (95.6 ps, 7.9 ppm at ff
in a run after that change). The loop figures are from the runs listed in doc/loop.rst.

## Using it

| command | what it does |
|---|---|
| `make` | writes the netlists from the schematics, builds the co-simulated logic and runs the typical closed loop |
| `make check` | the test command: builds, then runs the measurement and logic tests |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make sweep` | the whole transistor loop at ss and ff with a long settling time, outside CI; writes doc/sweep.rst |
| `bash .ci/run` | what CI runs on a clean clone |

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice 45 (with d_cosim),
xschem, Verilator 5, Icarus Verilog and the SKY130 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failures that are all on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | one schematic a block |
| spice/ | the levels above the blocks (ring8, the IP top), hand-written |
| rtl/ | the logic |
| cosim/ | the wrapper that co-simulates the logic in ngspice |
| benches/ | the block and loop testbenches |
| tools/ | measurement code used by the benches |
| model/ | the loop model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table and design notes |
