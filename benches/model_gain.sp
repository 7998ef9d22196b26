* HOSIC amplifier gain over the output swing

.include core_fixture.sp
.include static_phases.sp
.option sparse

* Start every operating point with gmin stepping, because the plain Newton run fails on this
* circuit and takes longer than the stepping that follows it.
.option noopiter

.control
* Find the gate level once
* The gate is held at the output less the shift vshp, so the shift sets the output level. The gate
* sits at the amplifier's own trip point and moves by the level over the gain, so one operating point
* finds it for every level. Loop vectors are made before the first analysis, in the constant plot,
* because a vector made later stays behind in the plot of its analysis.
let k = 0
let count = 0
let shift = 0
let first = 0
let last = 0
let stepsize = 0
let points = 0
alter vshp ac = 1
op
let gate = v(xcore.gp)
let supply = v(vdd)
set gate = "$&gate"
set supply = "$&supply"

* Set the output levels 0.5 V to 1.3 V in one sweep of the shift
* A sweep starts each point from the last one, so it costs far less than an operating point a level.
let first = 0.5 - $gate
let last = 1.3 - $gate + 0.01
dc vshp $&first $&last 0.1
let k = 0
while k lt 9
  let reached = v(voutp)[k]
  echo "level p $&k $&reached"
  let k = k + 1
end

* Read the gain at each level
let k = 0
while k lt 9
  let shift = 0.5 + 0.1*k - $gate
  alter vshp dc = $&shift
  ac lin 1 0.1 0.1
  let gain_p = mag(v(voutp)/v(xcore.gp))
  echo "gain p $&k $&gain_p"
  if k eq 4
    set gain_mid = "$&gain_p"
  end
  let k = k + 1
end

* Step out from each end of the table until the gain is 20 dB below its value at 0.9 V
* Each side's levels come from one sweep, and the model clips each half where the gain has fallen.
foreach side 1 -1
  if $side gt 0
    let first = 1.4 - $gate
    let last = $supply - 0.05 - $gate
  else
    let first = 0.4 - $gate
    let last = 0.1 - $gate
  end
  let stepsize = 0.1*$side
  dc vshp $&first $&last $&stepsize
  let points = length(v(voutp))
  let count = 0
  while count lt points
    let reached = v(voutp)[count]
    echo "swing level $side $&count $&reached"
    let count = count + 1
  end
  let count = 0
  while count lt points
    let shift = first + stepsize*count
    alter vshp dc = $&shift
    ac lin 1 0.1 0.1
    let gain_p = mag(v(voutp)/v(xcore.gp))
    echo "swing gain $side $&count $&gain_p"
    if gain_p lt 0.1*$gain_mid
      break
    end
    let count = count + 1
  end
end
.endc
.end
