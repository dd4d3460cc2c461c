# pelbuck

pelbuck is a 20 MHz synchronous buck converter macro in SKY130. It turns a 3.0 to 3.6 V input rail
into a 1.2 to 1.8 V output at up to 150 mA, with an output of twice the bench reference VREF.
pelbuck sources 0 to 150 mA and is not specified to sink current from VOUT (as it would while VREF
is stepped down at light load). A voltage-mode loop compares a clocked ramp with the output of a
type-III compensated error amplifier and sets the duty cycle of a PMOS/NMOS power stage. The power
stage is split into four equal segments, and two width-select pins switch segments off at light
load, so that gate-drive loss falls with the load (W-switching, as in Rippke, *Design of Integrated,
Efficient Power Amplifiers for Next-Generation Wireless Communications*, section 5.2.6). A
SystemVerilog sequencer brings the macro up in order. The 470 nH inductor, the 470 nF output
capacitor, the clock and the reference are outside the macro.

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

Figures below come from the whole sign-off of this revision on a clean clone with an empty HOME
(`.ci/run` on commit 211e4e9, extracted power stage, VREF driven through 1 kohm), which differs from
this revision only in the documents and the pending list. "Extracted" means the merged extraction of
the drawn stage with the computed strap and gate resistance; the other blocks are schematics. Each
row runs at the four corners of the locked table (typical, slow_cold, slow_hot, fast_hot) unless it
names fewer, and the worst figure is given with where it occurs. Rows not met are listed with their
figures and reasons in `signoff/pending`; the whole table of a run is left in
`build/signoff/pelbuck/spec/table.md`.

| Row | Requirement | Worst figure | Where | Run |
|---|---|---|---|---|
| regulation_typical | at most 2% | 0.24% | typical | heavy, extracted |
| regulation | at most 2% | 0.24% | typical | heavy, extracted |
| regulation_mismatch | at most 2% | 0.94% | typical, sample 1 of 8 | heavy, extracted |
| efficiency_full | at least 78% at 3.3 V | 86.9% (stored energy 0.09%, drift 0.24 mV); 87.2% at fast_hot (0.06%, 0.21 mV) | slow_hot | heavy, extracted, reltol 1e-4 |
| efficiency_full_stretch | at least 85% (stretch) | 86.9% | slow_hot | heavy, extracted, reltol 1e-4 |
| efficiency_light | at least 66% | 78.1% (stored energy 0.24%, drift 0.15 mV) | fast_hot, 3.3 V | light, extracted, reltol 5e-5 |
| width_advantage | at least 3 points | 5.0 points (78.4% against 73.4%) | slow_hot, 3.3 V | light, extracted, reltol 5e-5 |
| line_step | at most 40 mV | not met: the largest excursion is 24.2 mV, but 2 us after the step the output is still returning with the loop's slowest mode (about 2.4 us), 5.0 to 12.7 mV off its level before it by the extrapolation, against 2 mV | every corner | linestep, extracted |
| startup_time | at most 10 us | 8.69 us (6.02 at the best corner) | slow_hot | startup, extracted |
| startup_overshoot | at most 3% | 0% | every corner | startup, extracted |
| powerdown_current | at most 5 uA | 0.96 uA | fast_hot, 3.6 V | powerdown, extracted |
| control_current | at most 3 mA | 0.72 mA | typical, 3.3 V | heavy, extracted |
| dead_time | at least 0 ns | 1.08 ns | fast_hot | deadtime, extracted |
| dead_time_mismatch | at least 0 ns | 1.08 ns | fast_hot, sample 10 of 10 | deadtime, extracted |
| erramp_stability | at least 45 deg | 71.5 deg | fast_hot | erramp |
| loop_stability | at least 45 deg | 64.3 deg, crossover 0.58 MHz (66.8 deg at typical, 0.71 MHz) | fast_hot | loop, extracted |
| bias_startup | at most 2 us | 0.18 us | slow_cold | bias |
| model_agreement, sequencer_bench, flow rows | | the model, its bench and the flow are not built yet | | |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | seqreset |

The project's own rows:

| Row | Requirement | Worst figure | Where | Run |
|---|---|---|---|---|
| light_drift | at most 0.5 mV | 0.36 mV | slow_cold, 25% width | light, extracted, reltol 5e-5 |
| loop_margin_less_scatter | at least 45 deg | 63.1 deg (scatter 2.0 deg, the largest, at slow_hot) | fast_hot | loop, extracted |
| gate_edge | at most 1 ns | 0.93 ns | slow_hot | deadtime, extracted |
| erramp_common_mode | at least 60 dB | 88.8 dB | slow_cold | erramp |
| erramp_gbw | at least 40 MHz | 62.4 MHz | slow_hot | erramp |
| erramp_hold | at most 35 mV | 17.9 mV | fast_hot | erramp |
| ramp_gain | at most 10% | 3.1% | slow_cold | ramp |
| ramp_base_shift | at most 2 mV from VIN 3.0 to 3.6 V | 0.17 mV | fast_hot | ramp |
| ramp_servo_stability | at most 10% overshoot | 1.6% | slow_hot | ramp |
| ramp_input_lag | at most 20 ns | 17.2 ns | slow_hot | rampstability |
| ramp_converter_stability | at least 45 deg | 57.2 deg | fast_hot | rampstability |
| ramp_base_stability | at least 45 deg | 72.0 deg | typical | rampstability |
| startup_prebias_time, _overshoot | at most 10 us, 3% | 7.33 us, 0% | slow_hot, from 1.1 V | startup, extracted |
| startup_prebias_high_time, _overshoot | at most 10 us, 3% | 6.13 us, 0% | slow_hot, from 1.7 V | startup, extracted |
| startup_quarter_time, _overshoot | at most 10 us, 3% | 8.82 us, 0% | slow_hot, 50 mA | startup, extracted |
| line_step_edge | at most 100 ns | 95.9 ns | slow_hot | linestep, extracted |
| pwmcomp_delay, pwmcomp_recovery | at most 3 ns, 4 ns | 1.95 ns, 2.41 ns | fast_hot, slow_hot | pwmcomp |
| levelshift_delay_rise, _fall | at most 2 ns | 1.03 ns, 0.98 ns | slow_hot | levelshift |
| pwm_one_pulse | 0 missing or extra pulses | 0 | slow_cold, 40 cycles | pwmcycle |
| supply_sequencing | at most 0.5 V of gate drive | 0.34 V | typical, sample 2 of 4 | sequencing, extracted |
| segments_follow_drive | 0 cycles | 0 | Icarus | seqreset |

`signoff/powerstage.toml` signs the drawn stage off on its own, at tt, slow_hot and fast_hot: zero
DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, and a full-width
on-resistance of 0.398 ohm (PMOS) and 0.274 ohm (NMOS) at tt, 0.503 and 0.362 ohm at slow_hot
(stageresistance, extracted, without strap metal). The stage measures 238 x 170 um (40,460 um2).

The planted faults are a dead-time interlock input tied to VIN (caught by dead_time, -0.79 ns at
typical) and a missing via at a last inverter's output (caught by LVS of the drawn stage).

## Crossed corners

`make crossed` runs the block benches once, outside the sign-off, at four crossings of the
specification's ranges that the locked corners leave out (`benches/crossed.toml`): fast transistors
cold, fast transistors hot at VDD 1.62 V and VIN 3.0 V, and slow and fast transistors against the
opposite resistor and capacitor corners. The ramp's servo rang and the error amplifier's hold level
moved too far there in the first pass; both blocks were mended, and every block row is met at every
crossing. The converter benches were not run there. The figures are in `doc/design_notes.rst`,
section "Crossed corners".

## First commands

You need the tools listed under Requirements. From a fresh clone:

```
make heavy      # heavy bench at typical: regulation error, efficiency, control current
.ci/run         # installs what is missing, builds from source, runs the whole sign-off
```

`make heavy` draws and extracts the power stage and prints the heavy bench's figures at the typical
corner on the extracted stage, without mismatch.
`.ci/run` calls `make check`, the project's test command. It first runs the measurement tests
(`make measures`: each bench's measurement file on synthetic signals with known answers, and the
extraction writer and `make spread`'s comparison on inputs with known answers, in `tests/`), then `signoff run` on every configuration in `signoff/`, and then prints
`signoff/pending`, the list of what is not met yet. Only a last line of `SIGNOFF PASS` from
`signoff` is signed off.

## Drawn power stage

The power stage is the one drawn block. `make layout` draws it in Magic from the kit's device
generators (`layout/powerstage.tcl`, 238 x 170 um), `make layout-merged` extracts it for the benches
and writes the extraction in one canonical form (`layout/junctions.py`: capacitor terminals in
order, parasitic values to 4 significant digits, elements sorted), so that two extractions of the
drawing give byte-identical netlists, and `signoff run signoff/powerstage.toml` signs it off on its own: DRC, LVS, its on-resistance rows
and a planted via fault. `doc/powerstage.png` shows the drawing. Every bench of `signoff/pelbuck.toml` simulates the extracted stage, with
the metal and gate resistance that the drawing computes added in `cells/powerpath.spice`. The
design, a picture and the resistance table are in `doc/design_notes.rst`, section "Drawn power
stage".

## Start levels

The heavy, light, line-step and loop benches start from the converter's settled state at their own
corner, VIN, width and load, so they need only 2 to 4 us of simulated time. The levels are in
`benches/settled_levels.spice`, written by `make settled-levels` (`benches/settle.py`), which runs
each case for 4 us through `benches/settle.toml` and extrapolates what is left of the loop's slow
tail. Each settling run uses the tolerances of the bench that starts from it, because levels
written at one tolerance are not the equilibrium of another. You must run it again after any
change that moves the settled state (the loop, the ramp, the power path) or the benches'
simulator options, and check the benches' `drift_mv` figures afterwards. The committed heavy
and line-step levels were written in one pass from the levels before them, and the light levels
in a second pass at reltol 5e-5 that started from a first at 1e-4, with the present circuits;
over the last microsecond of those settling runs the output moved by at most 0.84 mV
(fast_hot, heavy at 3.3 V) before the extrapolation. Mismatch samples of the heavy bench start
from the nominal levels, so they run 2.5 us and take their output level where the output is
heading.

## Simulator tolerances

A full-loop run carries the simulator's step noise as a slow, irregular wander of the output.
With the benches' options (Gear, a charge tolerance of 1 fC, device bypass, a 1 ns step limit)
the heavy case at fast_hot and 3.3 V wanders by 5.4 mV peak to peak in 250 ns averages over
6 us, and a change in the seventh digit of two parasitic capacitances once moved the light
bench's drift by a millivolt and its verdict with it. The runs whose figures need better add a
relative tolerance (`benches/accurate.control`): 1e-4 in the heavy bench at 3.3 V, 5e-5 in the
light bench, and the same in their settling runs. The others keep the benches' options. The
cost per simulated microsecond is given under "CPU time", and the design notes ("Step noise in
the full-loop figures") give the trial of the other settings.

`make spread` shows that the verdict holds. It records the output's 250 ns averages over 6 us
for the heavy case and for the light case at 25% width, at fast_hot and 3.3 V, on the committed
netlist, on test copies with the parasitic values rounded to one digit fewer and one more, and
with a step limit 10% shorter. Every efficiency figure must stay within 0.2 points and every
drift within 0.3 mV of the committed run, and the output's wander from 1 to 6 us must stay under
0.5 mV peak to peak. It is not part of CI.

The record of this revision (`benches/spread.py`, fast_hot, 3.3 V, extracted stage, reltol 1e-4
for the heavy case and 5e-5 for the light case; the heavy and light runs were started a few
minutes apart and judged together with `--reuse`):

| Load | Run | Efficiency | Change | Drift | Change | Wander, 1 to 6 us |
|---|---|---|---|---|---|---|
| heavy, 150 mA | committed netlist | 87.19% | | 0.21 mV | | 0.37 mV |
| heavy, 150 mA | step limit 0.9 ns | 87.18% | -0.01 | 0.14 mV | -0.07 mV | 0.35 mV |
| heavy, 150 mA | parasitics to 3 digits | 87.14% | -0.05 | 0.18 mV | -0.02 mV | 0.23 mV |
| heavy, 150 mA | parasitics to 5 digits | 87.21% | +0.02 | 0.17 mV | -0.04 mV | 0.43 mV |
| light, 50 mA, 25% | committed netlist | 78.13% | | 0.15 mV | | 0.27 mV |
| light, 50 mA, 25% | step limit 0.9 ns | 78.13% | +0.01 | 0.19 mV | +0.03 mV | 0.25 mV |
| light, 50 mA, 25% | parasitics to 3 digits | 78.13% | +0.01 | 0.25 mV | +0.10 mV | 0.41 mV |
| light, 50 mA, 25% | parasitics to 5 digits | 78.13% | +0.00 | 0.09 mV | -0.06 mV | 0.25 mV |

The largest spread is 0.05 points of efficiency and 0.10 mV of drift. At the benches' own options
the heavy case's record wandered by 5.4 mV. You must run `make spread` again after any change
to the loop, the power path, the benches' options or the settled levels.

## Ports

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VIN | 3.0 to 3.6 V | supply | power stage, drivers, level shifters, supervisor, ramp feed-forward |
| VDD | 1.62 to 1.98 V | supply | bias, error amplifier, comparator, ramp, logic |
| VSS | 0 V | ground | control ground |
| PGND | 0 V | ground | power ground, joined to VSS outside the macro |
| SW | VIN | output | switch node to the inductor |
| VOUT | 1.2 to 1.8 V | input | output sense; VOUT regulates to 2 x VREF |
| VREF | 0.6 to 0.9 V | input | reference from the bench; about 400 kohm to VSS through the soft-start divider, so a source resistance R lowers VOUT by about R / 400 kohm |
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
| the sky130A kit under `$PDK_ROOT` | device models, Magic's rules and device generators |
| Magic, netgen and KLayout | drawing, extraction, DRC and LVS of the power stage (signoff runs the checks) |
| GNU make, Python 3 | build and scripts |

`signoff` ends with one of `SIGNOFF PASS`, `SIGNOFF OPEN` (everything that fails is listed in
`signoff/pending`), `SIGNOFF PARTIAL` or `SIGNOFF FAIL`. Only `SIGNOFF PASS` is signed off.

## CPU time

Each run is one ngspice process on one thread (`set num_threads=1`), and signoff runs eight side by
side. The times below were read from the run folders of a whole sign-off on a clean clone with an
empty HOME (`.ci/run`, commit 211e4e9), on this machine: an 8-core AMD EPYC (family 25, model 1,
under KVM, one thread per core). The whole `.ci/run` took 29.5 minutes (166.6 CPU minutes of user
and 1.1 of system time), of which the spec check of `signoff/pelbuck.toml` took 24 and its
planted fault 1; the rest went to the build and to `signoff/powerstage.toml`. pelbuck ended with
SIGNOFF OPEN and powerstage with SIGNOFF PASS. A whole run of the next commit, which changed
only documents, pending reasons and time-outs, took 28.8 minutes and printed the same figures to
the last digit. The latest whole run (commit 0491fe8, which changed only documents, on a machine of
the same kind: 8-core AMD EPYC, family 25, model 1) took 34.5 minutes (200.5 CPU minutes of user
and 1.3 of system time), ended with the same verdicts and printed every figure of the Results
unchanged. Its spans were about 1.2 times those below (light 669 to 832 s, start-up 420 to 493 s,
192 CPU minutes summed) for the same netlists, so that machine ran slower that day. A span is a
run's wall time with eight runs side by side.

| Bench | Simulated | Tolerances | Runs in `make check` | Span per run | Per simulated us |
|---|---|---|---|---|---|
| heavy at 3.3 V | 2 us | reltol 1e-4 | 5 (4 corners, typical twice) | 193 to 229 s | 97 to 115 s |
| heavy at the corner's VIN | 2 us | the benches' own | 3 | 77 to 87 s | 39 to 44 s |
| heavy, mismatch | 2.5 us | the benches' own | 8 | 96 to 112 s | 38 to 45 s |
| light | 2 x 2 us | reltol 5e-5 | 4 | 573 to 669 s | 143 to 167 s |
| linestep | 3.5 us | the benches' own | 4 | 124 to 145 s | 35 to 41 s |
| loop | 6.5 us | the benches' own | 4 | 238 to 291 s | 37 to 45 s |
| startup | 10.6 us, sequencer in d_cosim | the benches' own | 7 (4 corners, and the pre-biased starts at 1.1 and 1.7 V and the 25% start at slow_hot) | 354 to 418 s | 33 to 39 s |
| powerdown | 3 us | | 1 | 39 s | |
| sequencing | 2 x 40 us, clock held | | 4 samples | 37 to 41 s | |
| deadtime | 132 ns | | 44, and 4 more for the planted fault | 8 to 11 s | |
| pwmcycle | 40 cycles of the PWM path | | 1 | 48 s | |
| ramp | six short runs of the block | | 4 | 11 to 12 s | |
| rampstability, erramp, bias, pwmcomp, levelshift | AC and short transients of one block | | 4 each | under 10 s | |
| seqreset | Icarus | | 1 | under 1 s | |

"The benches' own" tolerances are Gear integration, a charge tolerance of 1 fC, device bypass and
a 1 ns step limit. Summed, the spans are 159 CPU minutes: 44 for the start-up runs, 40 for the
light runs and 36 for the heavy runs. The tighter tolerances cost 2.6 times (heavy) and about 4
times (light) the benches' own per simulated microsecond, and added about a third to the
sign-off.

The benches that did not change ran 3.0 to 3.4 times faster here than on the 8-core Intel Xeon
at 2.0 GHz (family 6, model 85) of the earlier landings: start-up 354 to 418 s against 1,115 to
1,345 s, loop 238 to 291 s against 807 to 903 s, line step 124 to 145 s against 445 to 489 s. On
such a machine this sign-off would take about 95 minutes, against the 90 that a reproducible
sign-off is allowed there and CI's limit of 120, so the CPU budget stays listed in
`signoff/pending` (design notes, "Sign-off CPU time"). The light bench sets `minutes` to 180, the
startup bench 140, the loop 80, the heavy bench 70 and the line-step bench 60, each at least five
times its longest run as scaled to the Xeon, with its reason in `signoff/pelbuck.toml`.

## Files

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `pelbuck.spice` and `powerpath.spice` wire them |
| `layout/` | the power stage's Magic script, its merged extraction and resistance computation |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | plain ngspice decks, one per bench, and the files they include |
| `signoff/` | `pelbuck.toml` (the converter), `powerstage.toml` (the drawn stage), the locked limits, and `pending` |
| `doc/` | design notes and the design review |
| `tests/` | known-answer cases for the measurement files and scripts (`tests/cases/`), their runners, and the planted faults (`tests/faults/`) |
