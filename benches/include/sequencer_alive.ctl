* SEQUENCER ALIVE
* Takes the variables alive_clock, alive_enable, alive_supply and alive_node (saved nodes: CLK, EN,
* VDD and integ_reset) and the vector alive_vdd, the corner's supply, and runs the transient. The
* deck sets alive_vdd with .csparam alive_vdd = {vdd}, so the threshold follows the corner.
* In sleep the sequencer holds integ_reset high, while a d_cosim that cannot open its .vvp only
* warns and leaves every output at zero. The run therefore stops at the first time point in sleep
* with CLK high, VDD up and integ_reset low, and the deck quits with an error there. The stop
* reads node values only: a stop on time adds a breakpoint to the run, and a stop and resume
* changes the later time points, and either re-draws the record. A node that is not saved, and a
* VDD that never reaches the threshold, quit with an error too.
let alive_given = 0
let alive_given = 1 + 0*alive_vdd
if alive_given lt 1
  echo "Error: the sequencer check has no supply, the deck lacks .csparam alive_vdd"
  quit 1
end
let alive_half = alive_vdd/2
let alive_up = 0.95*alive_vdd
stop when $alive_clock > $&alive_half when $alive_enable < $&alive_half when $alive_supply > $&alive_up when $alive_node < $&alive_half
run
delete all
let alive_found = 0
let alive_found = 1 + 0*(v($alive_clock)[0] + v($alive_enable)[0] + v($alive_supply)[0] + v($alive_node)[0])
if alive_found lt 1
  echo "Error: the sequencer check's nodes are not all saved"
  quit 1
end
if vecmax(v($alive_supply)) lt alive_up
  echo "Error: VDD never rose above 0.95 times alive_vdd, so the sequencer check could not stop the run"
  quit 1
end
let alive_last = length(time) - 1
let alive_end = time[alive_last]
if v($alive_clock)[alive_last] gt alive_half
  if v($alive_enable)[alive_last] lt alive_half
    if v($alive_supply)[alive_last] gt alive_up
      if v($alive_node)[alive_last] lt alive_half
        echo "Error: integ_reset is low in sleep at $&alive_end s, so d_cosim has not loaded the sequencer"
        quit 1
      end
    end
  end
end
