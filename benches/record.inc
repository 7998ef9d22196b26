* Strobe record of one conversion
* Print each latch pair as logic levels, and 0.5 for a level between 30 and 70 percent of the supply.
let k = 0
while k < 135
  let tk = base + 400n*k + 398n
  meas tran vh find v(cmphi) at=$&tk
  meas tran vl find v(cmplo) at=$&tk
  meas tran vs find v(vdd) at=$&tk
  let hb = 0.5
  let lb = 0.5
  if vh gt 0.7*vs
    let hb = 1
  end
  if vh lt 0.3*vs
    let hb = 0
  end
  if vl gt 0.7*vs
    let lb = 1
  end
  if vl lt 0.3*vs
    let lb = 0
  end
  echo "strobe $&conversion $&k $&hb $&lb"
  let k = k + 1
end
