* QUANTIZER DECISIONS, DELAY AND HOLD MARGIN
* Takes, in the current transient plot, quant_clock (the clock at the quantizer's pin), quant_q and
* quant_qb (its outputs), quant_input (the differential input), quant_sample_clock (the
* flip-flop's clock) and quant_latch_p and quant_latch_n (the latch's outputs), with the scalars
* quant_supply, quant_first (the first rising edge that decides), quant_period and quant_cycles.
* Leaves quant_errors, quant_toggles, quant_delay (worst, s) with quant_delay_lost, and
* quant_hold (worst, s) with quant_hold_lost. A lost count above zero leaves its figure unread.
let quant_half = quant_supply / 2
let quant_tenth = quant_supply / 10
let quant_latch_low = (quant_latch_p + quant_latch_n - abs(quant_latch_p - quant_latch_n)) / 2

* PER CYCLE
* A failed measure leaves its last value behind, so each one starts from -1 and is checked.
let quant_errors = 0
let quant_delay = 0
let quant_hold = 1
let quant_delay_lost = 0
let quant_hold_lost = 0
let quant_toggles = 0
let quant_cycle = 0
while quant_cycle lt quant_cycles
  let quant_rise = quant_first + quant_cycle * quant_period
  let quant_sample = quant_rise + quant_period
  let quant_in = -1
  let quant_before = -1
  let quant_after = -1
  let quant_bar_after = -1
  meas tran quant_in find quant_input at=$&quant_rise
  meas tran quant_before find quant_q at=$&quant_rise
  meas tran quant_after find quant_q at=$&quant_sample
  meas tran quant_bar_after find quant_qb at=$&quant_sample
  if (quant_in gt 0) ne (quant_after gt quant_half)
    let quant_errors = quant_errors + 1
  end
  if (quant_after gt quant_half) eq (quant_bar_after gt quant_half)
    let quant_errors = quant_errors + 1
  end

* delay, from the falling clock edge to Q and QB at half supply, on cycles where Q changes
  let quant_fall = -1
  meas tran quant_fall when quant_clock=$&quant_half fall=1 td=$&quant_rise
  if (quant_before gt quant_half) ne (quant_after gt quant_half)
    let quant_toggles = quant_toggles + 1
    let quant_q_cross = -1
    let quant_qb_cross = -1
    meas tran quant_q_cross when quant_q=$&quant_half cross=1 td=$&quant_fall
    meas tran quant_qb_cross when quant_qb=$&quant_half cross=1 td=$&quant_fall
    if (quant_fall lt quant_rise) or (quant_q_cross lt quant_fall) or (quant_qb_cross lt quant_fall) or (quant_q_cross gt quant_sample) or (quant_qb_cross gt quant_sample)
      let quant_delay_lost = quant_delay_lost + 1
    else
      if quant_q_cross - quant_fall gt quant_delay
        let quant_delay = quant_q_cross - quant_fall
      end
      if quant_qb_cross - quant_fall gt quant_delay
        let quant_delay = quant_qb_cross - quant_fall
      end
    end
  end

* hold margin, from the flip-flop's sampling edge to the start of the latch reset
* The master's NMOS gate still passes a low level until its clock is near threshold, so the edge
* is taken at 10 % of supply rather than at half.
  let quant_sampled = -1
  let quant_released = -1
  meas tran quant_sampled when quant_sample_clock=$&quant_tenth fall=1 td=$&quant_rise
  meas tran quant_released when quant_latch_low=$&quant_tenth rise=1 td=$&quant_rise
  if (quant_sampled lt quant_rise) or (quant_released lt quant_rise) or (quant_released gt quant_sample)
    let quant_hold_lost = quant_hold_lost + 1
  else
    if quant_released - quant_sampled lt quant_hold
      let quant_hold = quant_released - quant_sampled
    end
  end
  let quant_cycle = quant_cycle + 1
end
