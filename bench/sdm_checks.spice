* Clock-by-clock checks of a modulator run

* Needs tclk, first_clock and last_clock, and v(xdut.lat), v(xdut.p2) and v(xdut.thp0..6) saved.
* Prints dout_errors, dout_clocks, dwa_order_errors, dwa_rail_errors, latch_flips, clocks_run and
* points_per_clock, or none of them when a measure fails, and leaves checks_ok at 1 or 0 for the
* figures of the deck that includes it.
let checks_ok = 1
let missing = -1e30

* Take the logic threshold from the settled supply, since the supply ramps up from 0 V
let half = 0.5*vecmax(v(vdda))

* Refuse a run that stopped before the last clock it is checked over
let t_end = time[length(time)-1]
let t_needed = (last_clock + 1.2)*tclk
if t_end lt t_needed
  echo "sdm_checks: the run ends at $&t_end s, before $&t_needed s"
  let checks_ok = 0
end

* Count the P-side units on VREFP, whose PMOS gates are low
let units_up = (v(xdut.onpb0) lt half) + (v(xdut.onpb1) lt half) + (v(xdut.onpb2) lt half)
let units_up = units_up + (v(xdut.onpb3) lt half) + (v(xdut.onpb4) lt half)
let units_up = units_up + (v(xdut.onpb5) lt half) + (v(xdut.onpb6) lt half)

* Pair DOUT after the fall of p2d in clock k with the gates late in p2 of clock k
let dout_errors = 0
let dout_clocks = 0
let driven = 0
let k = first_clock
while (k le last_clock) and (checks_ok eq 1)
  let t_gates = (k + 0.95)*tclk
  let t_code = (k + 1.2)*tclk
  let gate_count = missing
  let dout_level = missing
  meas tran gate_count find units_up at=$&t_gates
  meas tran dout_level find v(code) at=$&t_code
  if (gate_count eq missing) or (dout_level eq missing)
    echo "sdm_checks: no DOUT or gate level at clock $&k"
    let checks_ok = 0
  else
    let dout_errors = dout_errors + (abs(floor(dout_level + 0.5) - gate_count) gt 0.1)
    let dout_clocks = dout_clocks + 1
  end
  let k = k + 1
end

* Check the DWA order: each selection starts at the unit after the previous one
let dwa_order_errors = 0
let dwa_rail_errors = 0
let pointer = -1
let bits = vector(7)
let k = first_clock
while (k le last_clock) and (checks_ok eq 1)
  let t = (k + 0.75)*tclk
  let count = 0
  let i = 0
  while i lt 7
    let selected = missing
    let other = missing
    meas tran selected find v(xdut.selp$&i) at=$&t
    meas tran other find v(xdut.seln$&i) at=$&t
    if (selected eq missing) or (other eq missing)
      let checks_ok = 0
    end
    let bits[i] = selected gt half
    let count = count + bits[i]
    let driven = driven + (selected gt half) + (other gt half)
    if (selected gt half) eq (other gt half)
      let dwa_rail_errors = dwa_rail_errors + 1
    end
    let i = i + 1
  end

  * Take the first partial code as the pointer's start
  if (pointer lt 0) and (count gt 0) and (count lt 7)
    let i = 0
    while i lt 7
      let before = (i + 6) % 7
      let found = bits[i]
      let previous = bits[before]
      if found and not previous
        let pointer = i
      end
      let i = i + 1
    end
  end

  * Compare with the rotation from the pointer, then advance it
  if pointer ge 0
    let i = 0
    while i lt 7
      let offset = (i - pointer + 7) % 7
      let expected = offset lt count
      let found = bits[i]
      if found ne expected
        let dwa_order_errors = dwa_order_errors + 1
      end
      let i = i + 1
    end
    let pointer = (pointer + count) % 7
  end
  let k = k + 1
end

* A logic that never drove a selection did not run: its outputs stay low
if (checks_ok eq 1) and (driven eq 0)
  echo "sdm_checks: the DWA logic drove no selection line; its library may not have loaded"
  let checks_ok = 0
end

* Count set-reset output changes outside the decision window, from lat rising to p2 rising
* A change counts only when the window is open at both accepted points around it, so a long step
* that jumps a comparator's state across the opening of the window is counted too. The first clock
* is left out, because the latches take their first state as the supplies ramp up.
let last = length(time) - 1
let before = length(time) - 2
let window_open = (v(xdut.lat) gt half) and (v(xdut.p2) lt half)
let inside = window_open[1,$&last] and window_open[0,$&before]
let counted = time[1,$&last] gt tclk
let latch_flips = 0
let i = 0
while i lt 7
  let state = v(xdut.thp$&i) gt half
  let change = state[1,$&last] ne state[0,$&before]
  let latch_flips = latch_flips + mean(change and counted and not inside)*length(change)
  let i = i + 1
end

* Print the figures only when every measure worked
let clocks_run = t_end/tclk
let points_per_clock = length(time)/(t_end/tclk)
if checks_ok eq 1
  echo "dout_errors = $&dout_errors"
  echo "dout_clocks = $&dout_clocks"
  echo "dwa_order_errors = $&dwa_order_errors"
  echo "dwa_rail_errors = $&dwa_rail_errors"
  echo "latch_flips = $&latch_flips"
  echo "clocks_run = $&clocks_run"
  echo "points_per_clock = $&points_per_clock"
else
  echo "sdm_checks: a measure failed, so the checks print no figure"
end
