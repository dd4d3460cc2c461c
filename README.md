# pelbuck

pelbuck is a 20 MHz synchronous buck converter macro in SKY130. It turns a 3.0 to 3.6 V input rail
into a 1.2 to 1.8 V output at up to 150 mA, with an output of twice the bench reference VREF. A
voltage-mode loop compares a clocked ramp with the output of a type-III compensated error amplifier
and sets the duty cycle of a PMOS/NMOS power stage. The power stage is split into four equal
segments, and two width-select pins switch segments off at light load, so that gate-drive loss
falls with the load (W-switching, as in Rippke, *Design of Integrated, Efficient Power Amplifiers
for Next-Generation Wireless Communications*, section 5.2.6). A SystemVerilog sequencer brings the
macro up in order. The 470 nH inductor, the 470 nF output capacitor, the clock and the reference are
outside the macro.

Every block is a hand-written SPICE subcircuit on the kit's devices, in `cells/`. The sequencer is
in `rtl/` and runs inside ngspice through d_cosim and Icarus.

```
 VREF -> softstart (VREF/2, tau 1 us) -> SS ---+
                                                erramp -> VC --+
 VOUT -> compnet (VOUT/4, type III) -> FB -----+                pwmcomp -> pwmlogic -> PWM
 CLK -> pwmlogic (clock pulse) -> ramp (VIN/4, servo) -> RAMP --+                        |
 VIN, VDD -> supervisor -> force_off, supply_ok                               levelshift (VIN)
 EN, WSEL, supply_ok -> sequencer -> bias_en, drv_en, ss_release, seg_en[3:0], PGOOD   |
                                                                   deadtime (break-before-make)
                                                              4 x driver -> powerstage -> SW
```

## Results

Figures come from the whole sign-off, `make check` (`signoff run`) in `.ci/run` on a clean clone,
on the schematic, before the power stage was drawn. Each row is run at the four corners of the locked table
(typical, slow_cold, slow_hot, fast_hot) unless it names fewer, and the worst figure is given with
where it occurs; regulation_mismatch runs 8 mismatch samples at typical. The whole table is left
in `build/signoff/pelbuck/spec/table.md`. Rows not met are listed with their figures and reasons
in `signoff/pending`.

| Row | Requirement | Worst figure | Where | Bench |
|---|---|---|---|---|
| regulation_typical | at most 2% | 0.21% | typical | heavy |
| regulation | at most 2% | 0.34% | fast_hot, 3.6 V | heavy |
| regulation_mismatch | at most 2% | 0.72% | typical, sample 5 of 8 | heavy |
| efficiency_full | at least 78% at 3.3 V | 87.7% at slow_hot and fast_hot, 88.5% at typical; not met at slow_cold, where the stored-energy check fails (the window gives 89.7%) | 3.3 V | heavy |
| efficiency_light | at least 66% | not met: the stored-energy check fails at every corner (the windows give 82 to 91%) | 3.3 V | light |
| width_advantage | at least 3 points | not met: the same check | 3.3 V | light |
| line_step | at most 40 mV | 21.4 mV | slow_cold, 3.3 to 3.6 V | linestep |
| startup_time | at most 10 us | 9.33 us | slow_hot (7.32 us at typical, 8.42 us at slow_cold, 5.82 us at fast_hot) | startup, sequencer in d_cosim |
| startup_overshoot | at most 3% | 0% | every corner | startup |
| powerdown_current | at most 5 uA | 0.95 uA | fast_hot, 3.6 V | powerdown |
| control_current | at most 3 mA | 0.71 mA | typical, 3.3 V | heavy |
| dead_time | at least 0 ns | 1.15 ns | fast_hot | deadtime |
| dead_time_mismatch | at least 0 ns | 1.15 ns | fast_hot, 10 samples at each corner | deadtime |
| erramp_stability | at least 45 deg | 71.5 deg | fast_hot | erramp |
| loop_stability | at least 45 deg | 54.7 deg, crossover 0.67 MHz | typical (60 to 72 deg at the other corners) | loop, injection in the switching loop |
| bias_startup | at most 2 us | 0.18 us | slow_cold | bias |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | seqreset |
| model_agreement, sequencer_bench, flow rows | | not built yet | | |

The project's own rows, from the design review:

| Row | Requirement | Worst figure | Where |
|---|---|---|---|
| erramp_common_mode | at least 60 dB | 88.8 dB | slow_cold |
| ramp_gain | at most 10% | 3.1% | slow_cold |
| pwm_one_pulse | 0 missing or extra pulses | 0 | slow_cold, 40 cycles |
| supply_sequencing | at most 0.5 V of gate drive | 0.29 V | typical, 4 samples |
| startup_prebias_time | at most 10 us | 7.88 us | slow_hot, from 1.1 V |
| startup_prebias_overshoot | at most 3% | 0% | slow_hot, from 1.1 V |
| startup_prebias_high_time | at most 10 us | 6.38 us | slow_hot, from 1.7 V |
| startup_prebias_high_overshoot | at most 3% | 0% | slow_hot, from 1.7 V |
| startup_quarter_time | at most 10 us | 9.12 us | slow_hot, 50 mA |
| startup_quarter_overshoot | at most 3% | 0% | slow_hot, 50 mA |
| line_step_edge | at most 100 ns | 96.1 ns | slow_hot |
| erramp_gbw | at least 40 MHz | 62.4 MHz | slow_hot |
| erramp_hold | at most 35 mV | 28.7 mV | fast_hot |
| pwmcomp_delay | at most 3 ns | 1.95 ns | fast_hot |
| pwmcomp_recovery | at most 4 ns | 2.41 ns | slow_hot |
| levelshift_delay_rise, levelshift_delay_fall | at most 2 ns | 1.03 ns, 0.98 ns | slow_hot |
| segments_follow_drive | 0 cycles | 0 | Icarus |
| ramp_base_shift | at most 2 mV from VIN 3.0 to 3.6 V | 0.15 mV | fast_hot |
| ramp_input_lag | at most 20 ns | 17.3 ns | slow_hot |
| ramp_converter_stability | at least 45 deg | 57.2 deg | fast_hot |
| ramp_base_stability | at least 45 deg | 72.0 deg | typical |
| ramp_servo_stability | at most 10% overshoot | 7.8% | fast_hot |

The ramp rows (ramp_gain and the five from ramp_base_shift on) come from `signoff sim` runs of the
ramp and rampstability benches at the four corners, not yet from a whole sign-off.

The start-up and error-amplifier rows come from runs of their benches alone for this revision
(`signoff sim`, schematic); the other figures are from the last whole sign-off. The start from 0 V
at slow_hot misses the plan's 8.5 us (see `doc/design_notes.rst`).

The stretch rows are missed where the table above is near them: efficiency_full_stretch (85%) only
where efficiency_full is not measured, line_step_stretch (15 mV) at slow_cold with 21.4 mV, and
width_advantage_slow_hot with the light bench.

## First commands

You need the tools listed under Requirements. From a fresh clone:

```
make heavy      # heavy bench at typical: regulation error, efficiency, control current
.ci/run         # installs what is missing, builds from source, runs the whole sign-off
```

`make heavy` prints the heavy bench's figures at the typical corner, schematic, without mismatch.
`.ci/run` calls `make check`, the project's test command. It first runs the measurement tests
(`make measures`: each bench's measurement file on synthetic signals with known answers, in
`tests/`), then `signoff run` on every configuration in `signoff/`, and then prints
`signoff/pending`, the list of what is not met yet.

## Drawn power stage

The power stage is the one drawn block. `make layout` draws it in Magic from the kit's device
generators (`layout/powerstage.tcl`, 238 x 170 um), `make layout-merged` extracts it for the benches,
and `signoff run signoff/powerstage.toml` signs it off on its own: DRC, LVS, its on-resistance rows
and a planted via fault. Every bench of `signoff/pelbuck.toml` simulates the extracted stage, with
the metal and gate resistance that the drawing computes added in `cells/powerpath.spice`. The
design, a picture and the resistance table are in `doc/design_notes.rst`, section "Drawn power
stage".

## Ports

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VIN | 3.0 to 3.6 V | supply | power stage, drivers, level shifters, supervisor, ramp feed-forward |
| VDD | 1.62 to 1.98 V | supply | bias, error amplifier, comparator, ramp, logic |
| VSS | 0 V | ground | control ground |
| PGND | 0 V | ground | power ground, joined to VSS outside the macro |
| SW | VIN | output | switch node to the inductor |
| VOUT | 1.2 to 1.8 V | input | output sense; VOUT regulates to 2 x VREF |
| VREF | 0.6 to 0.9 V | input | reference from the bench |
| CLK | VDD | input | 20 MHz clock |
| EN | VDD | input | enable; low resets the sequencer |
| WSEL[1:0] | VDD | input | 00, 01, 10, 11 give 25, 50, 75, 100% width |
| PGOOD | VDD | output | high 16 cycles after soft-start ends |

The analog top level, `cells/pelbuck.spice`, takes the sequencer's outputs (bias_en, drv_en,
ss_release, seg_en0 to seg_en3) as inputs through 1.8 V buffers of the size of the kit's buf_2, and
gives supply_ok back to it. In the start-up benches the sequencer drives these pins through
d_cosim; in the steady-state benches sources hold them at their on levels through the same buffers.

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE, d_cosim and its Icarus bridge (`ivlng.so`) | every bench |
| Icarus Verilog 13 (`iverilog`) | compiles the sequencer for d_cosim |
| the sky130A kit under `$PDK_ROOT` | device models |
| GNU make, Python 3 | build and scripts |

`signoff` ends with one of `SIGNOFF PASS`, `SIGNOFF OPEN` (everything that fails is listed in
`signoff/pending`), `SIGNOFF PARTIAL` or `SIGNOFF FAIL`. Only `SIGNOFF PASS` is signed off.

## CPU time

Each run is one ngspice process on one thread (`set num_threads=1`), and signoff runs eight side by
side. The times below are each run's span in the whole sign-off of this revision on a clean clone
with an empty HOME (`.ci/run`, 8 cores, schematic), which took 28 minutes in all; since a run is
one thread, its span is its CPU time under that load.

| Bench | Simulated | Runs in `make check` | CPU per run |
|---|---|---|---|
| heavy | 4.5 us | 16 (4 corners, 3 more at 3.3 V, 8 mismatch samples, and typical at 3.3 V again) | 203 to 243 s |
| light | 2 x 4 us | 4 | 386 to 416 s |
| linestep | 3.5 us | 4 | 173 to 187 s |
| loop | 6.5 us | 4 | 350 to 381 s |
| startup | 10.6 us, sequencer in d_cosim | 7 (4 corners, and the pre-biased starts at 1.1 and 1.7 V and the 25% start at slow_hot) | 378 to 600 s at 11 us in the last whole sign-off |
| powerdown | 3 us | 1 | 62 s |
| sequencing | 2 x 40 us, clock held | 4 samples | 46 to 53 s |
| pwmcycle | 4 us, modulator alone | 1 | 64 s |
| deadtime | 132 ns | 44 | 11 to 19 s |
| ramp | six short runs of the block | 4 | about 30 s in `signoff sim` on a shared machine (the five runs before took 21 s there) |
| rampstability | four AC runs of the ramp, one loop broken in each of two (a script) | 4 | about 5 s in the same way |
| pwmcomp, levelshift | short transients of one block | 4 each | 6 to 12 s |
| erramp, bias | AC, and 130 us of the bias block | 4 each | 1 to 2 s |
| seqreset | Icarus | 1 | under 1 s |

## Files

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `pelbuck.spice` and `powerpath.spice` wire them |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | plain ngspice decks, one per bench, and the files they include |
| `signoff/` | `pelbuck.toml` (the project's configuration), the locked limits, and `pending` |
| `doc/` | design notes and the design review |
| `tests/` | known-answer cases for the measurement files (`tests/cases/`) and their runner |
