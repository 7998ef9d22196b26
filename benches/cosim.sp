* HOSIC conversion of +0.35 V driven by the sequencer

.include ../spice/hosic_integrator.spice
.include ../spice/hosic_adc.spice
.options klu
.param vin=0.35 logic_delay=10p

.include supplies.sp

* Drive the input about VCM through the source resistance
vinp inp_source 0 PWL(0 0 400n {vcm+vin/2})
rinp inp_source inp 500
vinn inn_source 0 PWL(0 0 400n {vcm-vin/2})
rinn inn_source inn 500

* Clock the sequencer at 40 MHz
* d_osc starts low, so its rising edges come at 12.5 ns and every 25 ns after.
aclock 0 clk master_clock
.model master_clock d_osc cntl_array=[-1 1] freq_array=[40Meg 40Meg] duty_cycle=0.5 init_phase=0
+ rise_delay={logic_delay} fall_delay={logic_delay}

* Make every clock edge a time point
* Bridge the clock to a level that nothing reads, so that ngspice never steps over an edge. Without these
* time points Icarus can run past an edge that ngspice then backs up behind, and the run stops on a time reversal.
aclockpoints [clk] [clock_points] level_driver

* Release reset after the supply ramp, then start once
* Every pulse edge lies halfway between clock edges, so the edge at 1137.5 ns alone samples start.
vreset reset_level 0 PWL(0 0 400n 0 400.1n 1)
vstart start_level 0 PWL(0 0 1125n 0 1125.1n 1 1150n 1 1150.1n 0)
acontrol [reset_level start_level] [rst_n start] control_reader
.model control_reader adc_bridge in_low=0.5 in_high=0.5 rise_delay={logic_delay} fall_delay={logic_delay}

* Read the latches at mid-supply
adecisions [cmphi cmplo] [cmphi_logic cmplo_logic] decision_reader
.model decision_reader adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={logic_delay} fall_delay={logic_delay}

* Run the sequencer in Icarus
asequencer [clk rst_n start cmphi_logic cmplo_logic]
+ [phir_logic phire_logic phi1_logic phi1e_logic phi2_logic phi2e_logic phic_logic mode_logic
+ code_logic10 code_logic9 code_logic8 code_logic7 code_logic6 code_logic5
+ code_logic4 code_logic3 code_logic2 code_logic1 code_logic0 done_logic] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hosic_seq.vvp"] delay={logic_delay}

* Drive phases, code and done with 1 ns edges
* An unknown bit comes out at mid-supply, where the code read below refuses it.
aphases [phir_logic phire_logic phi1_logic phi1e_logic phi2_logic phi2e_logic phic_logic mode_logic]
+ [phir_source phire_source phi1_source phi1e_source phi2_source phi2e_source phic_source mode_source] level_driver
acode [code_logic10 code_logic9 code_logic8 code_logic7 code_logic6 code_logic5
+ code_logic4 code_logic3 code_logic2 code_logic1 code_logic0 done_logic]
+ [code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done] level_driver
.model level_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* Feed the phases through the source resistance
rphir phir_source phir 1k
rphire phire_source phire 1k
rmode mode_source mode 1k
rphi1 phi1_source phi1 1k
rphi1e phi1e_source phi1e 1k
rphi2 phi2_source phi2 1k
rphi2e phi2e_source phi2e 1k
rphic phic_source phic 1k

* Place the converter
xadc vdd 0 inp inn refp refn cm sum ibias phir phire phi1 phi1e phi2 phi2e phic mode cmphi cmplo hosic_adc

* Load each decision output with a flip-flop input and wire
cloadh cmphi 0 5f
cloadl cmplo 0 5f

.control
* Keep the time-step control of the other conversions
* ngspice drops trtol from 7 to 1 as soon as an XSPICE device is present, which would make this run slower
* than the plain conversion and its analog result not comparable with it.
set xtrtol=7
save v(cmphi) v(cmplo) v(vdd) v(phir_source) v(done) v(code10) v(code9) v(code8) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 1n 55.4u 0 5n

* Find cycle 0 from the fall of PHIR that ends cycle 1
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran reset_end when v(phir_source)=$&half fall=1
let base = reset_end - 800n - 0.5n
echo "cycle 0 starts at $&base s"

* Record the conversion
let conversion = 1
.include record.inc

* Read the code in the done pulse
let done_time = 0
meas tran done_time when v(done)=$&half rise=1
if done_time eq 0
  echo "the sequencer gave no done pulse"
else
  let code_time = done_time + 10n
  let sequencer_code = 0
  let unread = 0
  let bit = 10
  while bit ge 0
    let level = -1
    meas tran level find v(code$&bit) at=$&code_time
    if level lt -0.5 or (level gt 0.3*supply and level lt 0.7*supply)
      let unread = unread + 1
    end
    let sequencer_code = 2*sequencer_code + (level gt half)
    let bit = bit - 1
  end

  * Give no figure for a code with unread or unknown bits
  if unread gt 0
    echo "the sequencer's code holds $&unread bits that are no logic level"
  else
    echo "sequencer_code = $&sequencer_code"
  end
end
.endc
.end
