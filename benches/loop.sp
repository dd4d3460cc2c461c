pelbuck loop gain by injection, 1.8 V at 150 mA, full width
* Four 5 mV tones at 0.5, 0.75, 1.0 and 1.25 MHz are injected in series with the output sense. Each
* is demodulated on both sides of the injection over one whole period of the 250 kHz grid.
.param vref_value=0.9
.param load_ohms=12
.param il0=0.15
.param bulk_cap=4.7u
.param step_time=1
.param step_size=0
.param inject=5m
.param enabled=1
.param wsel=3
.include board.spice
.include ../cells/pelbuck.spice
.include ../cells/powerpath.spice
.include steady_body.spice

.control
set num_threads=1
save v(vout) v(sense) v(xdut.vc) v(xdut.xramp.trim)
tran 0.5n 6u 2u
linearize v(vout) v(sense)

* loop gain at each tone: T = -vout/sense
let frequencies = vector(4)
let gains = vector(4)
let phases = vector(4)
let k = 0
foreach f 500e3 750e3 1000e3 1250e3
  let w = 2*pi*$f
  let a = mean(v(vout)*cos(w*time)) - j(mean(v(vout)*sin(w*time)))
  let b = mean(v(sense)*cos(w*time)) - j(mean(v(sense)*sin(w*time)))
  let t = -a/b
  let frequencies[k] = $f
  let gains[k] = mag(t)
  let phases[k] = 180*cph(t)/pi
  echo "tone $f Hz: loop gain $&gains[$&k], phase $&phases[$&k] deg"
  let k = k + 1
end

* crossover by log interpolation between the bracketing tones
let phase_margin_deg = -999
let crossover_mhz = -999
let k = 0
while k < 3
  if gains[k] >= 1
    if gains[k+1] < 1
      let share = log(gains[k])/(log(gains[k])-log(gains[k+1]))
      let crossover = exp(log(frequencies[k]) + share*(log(frequencies[k+1])-log(frequencies[k])))
      let phase = phases[k] + share*(phases[k+1]-phases[k])
      let phase_margin_deg = 180 + phase
      let crossover_mhz = crossover/1e6
    end
  end
  let k = k + 1
end
if phase_margin_deg > 180
  let phase_margin_deg = phase_margin_deg - 360
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
