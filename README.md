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

FILL_RESULTS

## First commands

You need the tools listed under Requirements. From a fresh clone:

```
make heavy      # heavy bench at typical: regulation error, efficiency, control current
.ci/run         # installs what is missing, builds from source, runs the whole sign-off
```

`make heavy` draws and extracts the power stage and prints the heavy bench's figures at the typical
corner on the extracted stage, without mismatch.
`.ci/run` calls `make check`, the project's test command. It first runs the measurement tests
(`make measures`: each bench's measurement file on synthetic signals with known answers, in
`tests/`), then `signoff run` on every configuration in `signoff/`, and then prints
`signoff/pending`, the list of what is not met yet. Only a last line of `SIGNOFF PASS` from
`signoff` is signed off.

## Drawn power stage

The power stage is the one drawn block. `make layout` draws it in Magic from the kit's device
generators (`layout/powerstage.tcl`, 238 x 170 um), `make layout-merged` extracts it for the benches,
and `signoff run signoff/powerstage.toml` signs it off on its own: DRC, LVS, its on-resistance rows
and a planted via fault. `doc/powerstage.png` shows the drawing. Every bench of `signoff/pelbuck.toml` simulates the extracted stage, with
the metal and gate resistance that the drawing computes added in `cells/powerpath.spice`. The
design, a picture and the resistance table are in `doc/design_notes.rst`, section "Drawn power
stage".

## Start levels

The heavy, light, line-step and loop benches start from the converter's settled state at their own
corner, VIN, width and load, so they need only 2 to 4.5 us of simulated time. The levels are in
`benches/settled_levels.spice`, written by `make settled-levels` (`benches/settle.py`), which runs
each case for 4 us through `benches/settle.toml` and extrapolates what is left of the loop's slow
tail. You must run it again after any change that moves the settled state (the loop, the ramp, the
power path), and check the benches' `drift_mv` figures afterwards. Mismatch samples of the heavy
bench start from the nominal levels, so they run 3.5 us and take their output level where the
output is heading.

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
| the sky130A kit under `$PDK_ROOT` | device models, Magic's rules and device generators |
| Magic, netgen and KLayout | drawing, extraction, DRC and LVS of the power stage (signoff runs the checks) |
| GNU make, Python 3 | build and scripts |

`signoff` ends with one of `SIGNOFF PASS`, `SIGNOFF OPEN` (everything that fails is listed in
`signoff/pending`), `SIGNOFF PARTIAL` or `SIGNOFF FAIL`. Only `SIGNOFF PASS` is signed off.

## CPU time

FILL_CPU

## Files

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit per block; `pelbuck.spice` and `powerpath.spice` wire them |
| `layout/` | the power stage's Magic script, its merged extraction and resistance computation |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | plain ngspice decks, one per bench, and the files they include |
| `signoff/` | `pelbuck.toml` (the converter), `powerstage.toml` (the drawn stage), the locked limits, and `pending` |
| `doc/` | design notes and the design review |
| `tests/` | known-answer cases for the measurement files (`tests/cases/`), their runner, and the planted faults (`tests/faults/`) |
