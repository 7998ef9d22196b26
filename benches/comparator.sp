* HOSIC comparator thresholds and decision time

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

* Strobe in slot 15 of cycles 0 and 1, through 1 kOhm into each kit buffer
vphic phic_source 0 PULSE(0 {vdd} 375n 1n 1n 23n 400n 2)
rphica phic_source phica 1k
rphicb phic_source phicb 1k

* Test level: zero on the strobe of cycle 0, the level under test from slot 9 of cycle 1
* The strobe of cycle 0 gives a known decision, because the operating point leaves the source
* nodes at levels that a clocked comparator never reaches.
* The control section alters vtesta and vtestb, and the B sources add half of each to the
* common mode on either side.
vstep step 0 PWL(0 0 625n 0 645n 1)
vtesta testa 0 dc 0
vtestb testb 0 dc 0
bsrcpa inpa_source 0 v = v(cm) + 0.5*v(testa)*v(step)
bsrcna inna_source 0 v = v(cm) - 0.5*v(testa)*v(step)
bsrcpb inpb_source 0 v = v(cm) + 0.5*v(testb)*v(step)
bsrcnb innb_source 0 v = v(cm) - 0.5*v(testb)*v(step)

* Integrator outputs as the comparators see them
* Once Cc closes at high frequency an output looks like the 1/gm of its output stage (2.2 kOhm
* at tt), taken here as 3 kOhm, with 0.4 pF of feedback, compensation and wire capacitance.
rsrcpa inpa_source inpa 3k
rsrcna inna_source inna 3k
rsrcpb inpb_source inpb 3k
rsrcnb innb_source innb 3k
cloadpa inpa 0 0.4p
cloadna inna 0 0.4p
cloadpb inpb 0 0.4p
cloadnb innb 0 0.4p

* Two converter slices: ladder and comparators of hosic_adc, strobe buffer and decision latches
* Slice a measures HI and slice b measures LO, each with its partner as a load, as in hosic_adc.
* The latches are those of hosic_logic, released from reset.
xdecisiona vdd 0 refp refn inpa inna strobea hipa hina lopa lona hosic_decision
xbufa phica 0 0 vdd vdd strobea sky130_fd_sc_hd__buf_4
xlh1a hipa qha vdd 0 0 vdd vdd qhba sky130_fd_sc_hd__nand3_1
xlh2a hina qhba 0 0 vdd vdd qha sky130_fd_sc_hd__nand2_1
xll1a lona qlba vdd 0 0 vdd vdd qla sky130_fd_sc_hd__nand3_1
xll2a lopa qla 0 0 vdd vdd qlba sky130_fd_sc_hd__nand2_1
cwstrobea strobea 0 20f

xdecisionb vdd 0 refp refn inpb innb strobeb hipb hinb lopb lonb hosic_decision
xbufb phicb 0 0 vdd vdd strobeb sky130_fd_sc_hd__buf_4
xlh1b hipb qhb vdd 0 0 vdd vdd qhbb sky130_fd_sc_hd__nand3_1
xlh2b hinb qhbb 0 0 vdd vdd qhb sky130_fd_sc_hd__nand2_1
xll1b lonb qlbb vdd 0 0 vdd vdd qlb sky130_fd_sc_hd__nand3_1
xll2b lopb qlb 0 0 vdd vdd qlbb sky130_fd_sc_hd__nand2_1
cwstrobeb strobeb 0 20f

.control
save v(vdd) v(strobea) v(strobeb) v(hipa) v(hina) v(lopb) v(lonb)

* Tighten the tolerance, since a trip point to 0.1 mV moves by 1 mV with the default one
option reltol=1e-4

* Bisect both trip points, 12 steps over 0.4 V each
* Search bounds are kept as variables, since vectors stay behind in the plot of each analysis.
set low_hi = 0
set high_hi = 0.4
set low_lo = -0.4
set high_lo = 0
let step = 0
while step < 12
  set step = "$&step"
  let test_hi = ($low_hi + $high_hi)/2
  let test_lo = ($low_lo + $high_lo)/2
  set test_hi = "$&test_hi"
  set test_lo = "$&test_lo"
  alter vtesta dc = $test_hi
  alter vtestb dc = $test_lo
  tran 1n 0.798u 0 5n

  * Check the known decision of cycle 0
  meas tran supply find v(vdd) at=0.7u
  let half = supply/2
  set half = "$&half"
  meas tran known_hi find v(hina) at=0.397u
  meas tran known_lo find v(lonb) at=0.397u
  if known_hi lt $half
    echo "step $step: HI decided above at 0 V on the strobe of cycle 0"
  end
  if known_lo gt $half
    echo "step $step: LO decided below at 0 V on the strobe of cycle 0"
  end

  * Keep the half of each range that holds the trip point
  meas tran hi_p find v(hipa) at=0.797u
  meas tran hi_n find v(hina) at=0.797u
  meas tran lo_p find v(lopb) at=0.797u
  meas tran lo_n find v(lonb) at=0.797u
  if hi_n lt hi_p
    set high_hi = $test_hi
  else
    set low_hi = $test_hi
  end
  if lo_n lt lo_p
    set high_lo = $test_lo
  else
    set low_lo = $test_lo
  end
  echo "step $step: HI tried at $test_hi V, LO at $test_lo V"
  destroy
  let step = $step + 1
end

* Report both trip points against the differential input
let threshold_hi_mv = 500*($low_hi + $high_hi)
let threshold_lo_mv = 500*($low_lo + $high_lo)
set threshold_hi = "$&threshold_hi_mv"
set threshold_lo = "$&threshold_lo_mv"
print threshold_hi_mv
print threshold_lo_mv

* Time each decision at 1 mV above and below its trip point
* Near the trip point both outputs dip before the latch resolves, so a decision ends when the
* winning output has crossed mid-supply for the last time and the losing one is back above it.
set slowest = 0
set resolved = 1
foreach sign 1 -1
  if $sign gt 0
    set win_hi = hina
    set lose_hi = hipa
    set win_lo = lonb
    set lose_lo = lopb
  else
    set win_hi = hipa
    set lose_hi = hina
    set win_lo = lopb
    set lose_lo = lonb
  end
  let level_hi = $threshold_hi/1000 + $sign*1m
  let level_lo = $threshold_lo/1000 + $sign*1m
  alter vtesta dc = level_hi
  alter vtestb dc = level_lo
  tran 1n 0.798u 0 5n

  * Check that each comparator decided as its input asks
  meas tran win_hi_end find v($win_hi) at=0.797u
  meas tran lose_hi_end find v($lose_hi) at=0.797u
  meas tran win_lo_end find v($win_lo) at=0.797u
  meas tran lose_lo_end find v($lose_lo) at=0.797u
  if win_hi_end gt $half
    set resolved = 0
  end
  if lose_hi_end lt $half
    set resolved = 0
  end
  if win_lo_end gt $half
    set resolved = 0
  end
  if lose_lo_end lt $half
    set resolved = 0
  end

  * Time from the strobe edge at each comparator's CLK pin, after the kit buffer
  * Each time starts at 1 s, so that a crossing not found reads as far too slow.
  let win_hi_time = 1
  let win_lo_time = 1
  let lose_hi_time = 1
  let lose_lo_time = 1
  meas tran edge_hi when v(strobea)=$half rise=1 td=0.7u
  meas tran edge_lo when v(strobeb)=$half rise=1 td=0.7u
  meas tran win_hi_time when v($win_hi)=$half fall=last
  meas tran win_lo_time when v($win_lo)=$half fall=last
  meas tran lose_hi_min min v($lose_hi) from=0.77u to=0.798u
  meas tran lose_lo_min min v($lose_lo) from=0.77u to=0.798u
  let hi_time = win_hi_time
  let lo_time = win_lo_time
  if lose_hi_min lt $half
    meas tran lose_hi_time when v($lose_hi)=$half rise=last
    if lose_hi_time gt hi_time
      let hi_time = lose_hi_time
    end
  end
  if lose_lo_min lt $half
    meas tran lose_lo_time when v($lose_lo)=$half rise=last
    if lose_lo_time gt lo_time
      let lo_time = lose_lo_time
    end
  end
  let hi_ns = 1e9*(hi_time - edge_hi)
  let lo_ns = 1e9*(lo_time - edge_lo)
  echo "decision at $sign mV from the trip points: HI $&hi_ns ns, LO $&lo_ns ns"
  if hi_ns gt $slowest
    set slowest = "$&hi_ns"
  end
  if lo_ns gt $slowest
    set slowest = "$&lo_ns"
  end
  destroy
end

* Report the slowest of the four, if every one resolved
if $resolved eq 1
  let decision_ns = $slowest
  print decision_ns
else
  echo "a comparator did not resolve 1 mV within its strobe, so no decision time is given"
end
.endc
.end
