* CENTRING SEARCH
* Takes the variables centre_source (a voltage source), centre_low and centre_high (its DC
* bracket), centre_plus and centre_minus (the nodes of the differential output to centre).
* Bisects the source's DC value over a fixed 18 steps and runs the operating point at the end.
* Leaves the variable centre_input, and centre_value, the output there, in the current plot.
* An output of one sign at both ends of the bracket ends the search at one end, so the caller
* must judge centre_value.
set centre_lower = $centre_low
set centre_upper = $centre_high
alter $centre_source dc = $centre_lower
op
let centre_value = v($centre_plus) - v($centre_minus)
set centre_lower_sign = $&centre_value
repeat 18
  let centre_middle = ($centre_lower + $centre_upper) / 2
  set centre_input = $&centre_middle
  alter $centre_source dc = $centre_input
  op
  let centre_value = v($centre_plus) - v($centre_minus)
  if centre_value * $centre_lower_sign > 0
    set centre_lower = $centre_input
  else
    set centre_upper = $centre_input
  end
end
let centre_middle = ($centre_lower + $centre_upper) / 2
set centre_input = $&centre_middle
alter $centre_source dc = $centre_input
op
let centre_value = v($centre_plus) - v($centre_minus)
