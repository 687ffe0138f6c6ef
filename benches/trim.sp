Trim search of the biquad: f0 and Q at every code, and the figures at the code nearest 10 MHz
* The kit's models, the cells and vdd come from signoff.
* f0 is kept as a whole number of 10 Hz steps, so that calibrate re-derives the trimmed code from the same numbers
* as this deck. The trimmed code is the one nearest 10 MHz, the lower of two equally near.
.csparam trim_high={vdd}

* SUPPLY, BIAS AND INPUTS
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Iref 0 iref 10u
Vd vd 0 dc 0 ac 1
Einp inp vcm vd 0 0.5
Einn inn vcm vd 0 -0.5

* TRIM BITS
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

* BLOCK AND LOADS
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 biquad
Coutp outp 0 50f
Coutn outn 0 50f

.control
set num_threads=1
set numdgt=10

* TABLES
* They are kept in the constant plot, which outlives the plots of every code.
setplot const
let f0_steps = vector(32)*0 - 1
let q_table = vector(32)*0 - 1
let passband_table = vector(32)*0 - 1
let phase_table = vector(32)*0

* SWEEP OF THE CODES
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bits = floor($code/2^vector(5)) % 2
  alter vtrim0 dc = trim_high*bits[0]
  alter vtrim1 dc = trim_high*bits[1]
  alter vtrim2 dc = trim_high*bits[2]
  alter vtrim3 dc = trim_high*bits[3]
  alter vtrim4 dc = trim_high*bits[4]

  ac lin 1 10k 10k
  let passband = mag(v(outp,outn)/v(inp,inn))
  let passband_table[$code] = passband
  let phase_table[$code] = 180/pi*ph(v(outp,outn)/v(inp,inn))

  * At 100 points a decade the phase and the gain are interpolated to about 0.007 % at f0, and a step of f0 from
  * one code to the next to about 0.005 points of a percent.
  ac dec 100 3meg 30meg
  let response = v(outp,outn)/v(inp,inn)
  let lp_phase = 180/pi*cph(response)
  let lp_mag = mag(response)
  * A phase that never crosses -90 degrees fails the measure with an error, and every line below that uses f0_hz
  * fails too, so the code keeps no f0. A WHEN without cross=1 misses a crossing in the first interval.
  meas ac f0_hz when lp_phase=-90 cross=1
  meas ac lp_at_f0 find lp_mag at=$&f0_hz
  let f0_steps[$code] = floor(f0_hz/10 + 0.5)
  let q_table[$code] = lp_at_f0/passband_table[$code]
  destroy all
end

* CODES WITHOUT F0 OR Q
let missing = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  if f0_steps[$code] < 0
    echo "Error: f0 of code $code is outside the sweep from 3 MHz to 30 MHz"
    let missing = missing + 1
  end
  if q_table[$code] < 0
    echo "Error: Q of code $code was not measured"
    let missing = missing + 1
  end
  * A lowpass wired with its output crossed reads 180 degrees at 10 kHz and can still cross -90 degrees higher up
  if abs(phase_table[$code]) > 45
    echo "Error: the output of code $code is inverted, its phase at 10 kHz is not near 0 degrees"
    let missing = missing + 1
  end
end

if missing = 0
  * NEAREST CODE
  * Only a strictly nearer code replaces the one found, so the lower of two equally near codes is kept.
  let best = 0
  let distance = abs(f0_steps[0] - 1e6)
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    if abs(f0_steps[$code] - 1e6) < distance
      let best = $code
      let distance = abs(f0_steps[$code] - 1e6)
    end
  end

  let min_step = 1e9
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    let step = 100*(f0_steps[$code + 1]/f0_steps[$code] - 1)
    if step < min_step
      let min_step = step
    end
  end

  * COMMON MODE AT THE TRIMMED CODE
  let bits = floor(best/2^vector(5)) % 2
  alter vtrim0 dc = trim_high*bits[0]
  alter vtrim1 dc = trim_high*bits[1]
  alter vtrim2 dc = trim_high*bits[2]
  alter vtrim3 dc = trim_high*bits[3]
  alter vtrim4 dc = trim_high*bits[4]
  op
  let cm_error_mv = 1e3*abs((v(outp) + v(outn))/2 - v(vcm))
  let hp_cm_mv = 1e3*abs((v(xdut.hpp) + v(xdut.hpn))/2 - v(vcm))
  let bp_cm_mv = 1e3*abs((v(xdut.bpp) + v(xdut.bpn))/2 - v(vcm))
  let inner_cm_mv = bp_cm_mv
  if hp_cm_mv > bp_cm_mv
    let inner_cm_mv = hp_cm_mv
  end

  * FIGURES
  let code = best
  let f0_mhz = 1e-5*f0_steps[$&best]
  let q = q_table[$&best]
  let gain_db = 20*log10(passband_table[$&best])
  let f0_min_step_pct = min_step
  let f0_code0_mhz = 1e-5*f0_steps[0]
  let f0_code31_mhz = 1e-5*f0_steps[31]
  print f0_mhz
  print q
  print gain_db
  print code
  print f0_min_step_pct
  print f0_code0_mhz
  print f0_code31_mhz
  print cm_error_mv
  print hp_cm_mv
  print bp_cm_mv
  print inner_cm_mv

  * CODE TABLE
  * table_rows comes last, so a log cut short anywhere lacks it.
  let table_rows = 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let f0_mhz_code{$code} = 1e-5*f0_steps[$code]
    let q_code{$code} = q_table[$code]
    print f0_mhz_code{$code}
    print q_code{$code}
    let table_rows = table_rows + 1
  end
  print table_rows
end
.endc
.end
