* SEQUENCER ALIVE
* Takes the scalar alive_at, a time with EN low and VDD up, and the variable alive_node, the node of
* integ_reset. Runs the transient, which stops there once. In sleep the sequencer holds integ_reset
* high. A d_cosim that cannot open its .vvp only warns and leaves every output at zero, so the run
* would go on without a sequencer, and the deck stops with an error instead.
stop when time > $&alive_at
run
let alive_last = length(time) - 1
let alive_level = v($alive_node)[alive_last]
let alive_supply = v(vdd)[alive_last]
if alive_level lt alive_supply/2
  echo "Error: integ_reset is low in sleep, so d_cosim has not loaded the sequencer"
  quit 1
end
delete all
resume
