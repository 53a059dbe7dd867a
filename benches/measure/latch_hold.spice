* LATCH HOLD
* The deck sets hold_at, the times at which the held word is taken, and
* hold_bits, the bit that DL holds at each of them, and passes vdd with
* .csparam. A node that holds a 1 is taken from VDDL and one that holds a 0
* from VSS. Every measure is preset to -1 before it runs, because a failed
* measure keeps its old value. A missing level prints no figure.
.control
let hold_worst = 0
let hold_missing = 0
if length(hold_at) <> length(hold_bits)
  let hold_missing = 1
end
let hold_index = 0
while hold_index < length(hold_at)
  let hold_time = hold_at[hold_index]
  let hold_bit = hold_bits[hold_index]
  let hold_dl = -1
  let hold_dlb = -1
  meas tran hold_dl find v(dl) at=$&hold_time
  meas tran hold_dlb find v(dlb) at=$&hold_time
  if hold_dl = -1
    let hold_missing = 1
  end
  if hold_dlb = -1
    let hold_missing = 1
  end
  let hold_distance = abs(hold_dl - hold_bit * vdd)
  if hold_distance > hold_worst
    let hold_worst = hold_distance
  end
  let hold_distance = abs(hold_dlb - (1 - hold_bit) * vdd)
  if hold_distance > hold_worst
    let hold_worst = hold_distance
  end
  let hold_index = hold_index + 1
end

if hold_missing = 0
  let latch_hold_mv = 1000 * hold_worst
  print latch_hold_mv
else
  echo latch hold: a held level was not found, so latch_hold_mv is not printed
end
.endc
