* HOSIC decision block HI trip point

.option noinit
.options klu
.include ../spice/hosic_decision.spice

* Supply and references
vvdd vdd_source 0 dc {vdd}
rvdd vdd_source vdd 0.5
vrefp refp_source 0 dc {vcm+vref/2}
rrefp refp_source refp 50
vrefn refn_source 0 dc {vcm-vref/2}
rrefn refn_source refn 50
vcm cm 0 dc {vcm}

* Strobe in slot 15 of cycles 0 and 1, through 1 kOhm into the kit buffer
vphic phic_source 0 PULSE(0 {vdd} 375n 1n 1n 23n 400n 2)
rphic phic_source phic 1k
xbuf phic 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
cwstrobe strobe 0 20f

* Test level: zero on the strobe of cycle 0, which gives a known decision, then the level under
* test from slot 9 of cycle 1, split about the common mode
vstep step 0 PWL(0 0 625n 0 645n 1)
vtest test 0 dc 0
bsrcp inp_source 0 v = v(cm) + 0.5*v(test)*v(step)
bsrcn inn_source 0 v = v(cm) - 0.5*v(test)*v(step)

* Integrator outputs as the comparators see them, as in the comparator testbench
rsrcp inp_source inp 3k
rsrcn inn_source inn 3k
cloadp inp 0 0.4p
cloadn inn 0 0.4p

* Block under test with the decision latches of hosic_logic, released from reset
xdecision vdd 0 refp refn inp inn strobe hip hin lop lon hosic_decision
xlh1 hip qh vdd 0 0 vdd vdd qhb sky130_fd_sc_hd__nand3_1
xlh2 hin qhb 0 0 vdd vdd qh sky130_fd_sc_hd__nand2_1
xll1 lon qlb vdd 0 0 vdd vdd ql sky130_fd_sc_hd__nand3_1
xll2 lop ql 0 0 vdd vdd qlb sky130_fd_sc_hd__nand2_1

.control
save v(vdd) v(hip) v(hin)
option reltol=1e-4

* Bisect the HI trip point, 12 steps over 0.4 V
set low = 0
set high = 0.4
let step = 0
while step < 12
  set step = "$&step"
  let test = ($low + $high)/2
  set test = "$&test"
  alter vtest dc = $test
  tran 1n 0.798u 0 5n

  * Check the known decision of cycle 0
  meas tran supply find v(vdd) at=0.7u
  let half = supply/2
  meas tran known find v(hin) at=0.397u
  if known lt half
    echo "step $step: HI decided above at 0 V on the strobe of cycle 0"
  end

  * Keep the half of the range that holds the trip point
  meas tran hi_p find v(hip) at=0.797u
  meas tran hi_n find v(hin) at=0.797u
  if hi_n lt hi_p
    set high = $test
  else
    set low = $test
  end
  echo "step $step: HI tried at $test V"
  destroy
  let step = $step + 1
end

* Report the trip point against the differential input
let threshold_hi_mv = 500*($low + $high)
print threshold_hi_mv
.endc
.end
