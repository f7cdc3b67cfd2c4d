* DWA order check

* count clocks whose selection does not start at the unit after the previous one
let tclk = 3.90625e-6
* take the threshold from the settled supply, since the supply ramps up from 0 V
let half = 0.5*vecmax(v(vdda))
let errors = 0
let rail_errors = 0
let pointer = -1
let bits = vector(7)
let k = 20
while k lt 116
  let t = k*tclk + 0.75*tclk
  let count = 0
  let i = 0
  while i lt 7
    meas tran selected find v(xdut.selp$&i) at=$&t
    meas tran other find v(xdut.seln$&i) at=$&t
    let bits[i] = selected gt half
    let count = count + bits[i]
    if (selected gt half) eq (other gt half)
      let rail_errors = rail_errors + 1
    end
    let i = i + 1
  end

  * take the first partial code as the pointer's start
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

  * compare with the rotation from the pointer, then advance it
  if pointer ge 0
    let i = 0
    while i lt 7
      let offset = (i - pointer + 7) % 7
      let expected = offset lt count
      let found = bits[i]
      if found ne expected
        let errors = errors + 1
      end
      let i = i + 1
    end
    let pointer = (pointer + count) % 7
  end
  let k = k + 1
end
echo "dwa_order_errors = $&errors"
echo "dwa_rail_errors = $&rail_errors"
