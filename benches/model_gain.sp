* HOSIC amplifier gain over the output swing

.include core_fixture.sp
.include static_phases.sp
.option sparse

.control
* Read the gain at each output level from 0.5 V to 1.3 V
* The gate is held at the output less the shift vshp, so the shift sets the output level. One
* correction of the shift lands within a millivolt, because the gate barely moves.
alter vshp ac = 1
let k = 0
while k lt 9
  let level = 0.5 + 0.1*k
  op
  let shift = 0.3 + level - v(voutp)
  alter vshp dc = $&shift
  op
  let reached = v(voutp)
  set reached = "$&reached"
  ac lin 1 0.1 0.1
  let gain_p = mag(v(voutp)/v(xcore.gp))
  echo "gain p $&k $reached $&gain_p"
  alter vshp dc = 0.3
  let k = k + 1
end
.endc
.end
