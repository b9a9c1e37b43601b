* SEQUENCER LOADED
* Takes the scalar alive_at, a time with EN low and VDD up, and the variable alive_node, the node of
* integ_reset, and reads them after the run. In sleep the sequencer holds integ_reset high. A
* d_cosim that cannot open its .vvp only warns and leaves every output at zero, so the deck ends
* with an error. This check adds no time point, where a stop in the run would re-draw the record.
let alive_level = -1
let alive_supply = -1
meas tran alive_level find v($alive_node) at=$&alive_at
meas tran alive_supply find v(vdd) at=$&alive_at
if alive_supply le 0
  echo "Error: no supply reading at $&alive_at s for the sequencer check"
  quit 1
end
if alive_level lt alive_supply/2
  echo "Error: integ_reset is low in sleep, so d_cosim has not loaded the sequencer"
  quit 1
end
