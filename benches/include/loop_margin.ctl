* LOOP MARGIN AND CLOSED-LOOP PEAKING
* Takes loop_gain, a return ratio in the current AC plot, which may be low-pass or, as around an
* integrator, band-pass. Leaves loop_found with loop_ugf and loop_pm_deg, loop_peak_db and
* loop_closed_peak_db.
let loop_db = db(loop_gain)
let loop_points = length(loop_db)
let loop_peak_db = vecmax(loop_db)
let loop_found = 0
let loop_ugf = -1
let loop_pm_deg = -1

* PHASE MARGIN
* The phase is unwrapped from its principal value at the first frequency, so a loop that has
* passed -180 degrees at its last crossing reads a negative margin. The margin is then taken
* within one turn, from -180 to 180 degrees. A loop that starts past -180 degrees, or a sharp
* pole and zero pair between two frequencies of the sweep, shifts the unwrapped phase by a whole
* turn, which would read a margin of 60 degrees as 420.
let loop_phase = 180 / pi * cph(loop_gain)
if (loop_peak_db gt 0) and (loop_db[loop_points - 1] lt 0)
  meas ac loop_ugf when loop_db=0 fall=last
  meas ac loop_phase_at_ugf find loop_phase at=loop_ugf
  let loop_pm_deg = 180 + loop_phase_at_ugf
  let loop_pm_deg = loop_pm_deg - 360 * ceil((loop_pm_deg - 180) / 360)
  let loop_found = 1
end

* CLOSED-LOOP PEAKING
* The closed loop T/(1+T) is taken against its value where the loop gain peaks, and its largest
* rise above that frequency is the peaking. A second-order pair of damping zeta peaks by
* 1/(2 zeta sqrt(1 - zeta^2)), so 0.4 gives 2.7 dB. Zeros of the loop gain near its crossing add
* to the peaking, so it reads lower damping than the poles alone.
let loop_top = 0
let loop_index = 1
while loop_index lt loop_points
  if loop_db[loop_index] gt loop_db[loop_top]
    let loop_top = loop_index
  end
  let loop_index = loop_index + 1
end
let loop_frequency = real(frequency)
let loop_top_hz = loop_frequency[loop_top]
let loop_closed = loop_gain / (1 + loop_gain)
let loop_closed = mag(loop_closed / loop_closed[loop_top])
let loop_closed = loop_closed * (loop_frequency ge loop_top_hz)
let loop_closed_peak_db = db(vecmax(loop_closed))
