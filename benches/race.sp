* HOSIC phase race at the end of phase 2

.include ../spice/hosic_integrator.spice
.include ../spice/hosic_decision.spice
.include ../spice/hosic_logic.spice
.options klu

* Phase 1 of cycle 0 starts at tstart, after the supply ramp and one reset cycle
.param tstart=800n tcycle=400n vswing=0.8
.include supplies.sp

* Skew of each phase input, set by the control section
.param shift_phir=0 shift_phire=0 shift_phi1=0 shift_phi1e=0 shift_phi2=0 shift_phi2e=0 shift_phic=0 shift_mode=0

* Phase sources, every edge on a 25 ns slot boundary with 1 ns ramps as hosic_seq drives them
* Cycles 0 and 1 are incremental and cycle 2 is cyclic. Phase 1 of cycle 3 closes the run.
vphir phir_source 0 PWL(0 {vdd} {tstart+shift_phir} {vdd} {tstart+shift_phir+1n} 0)
vphire phire_source 0 PWL(0 {vdd} {tstart-25n+shift_phire} {vdd} {tstart-24n+shift_phire} 0)
vmode mode_source 0 PWL(0 {vdd} {tstart+2*tcycle+shift_mode} {vdd} {tstart+2*tcycle+shift_mode+1n} 0)
vphi1 phi1_source 0 PULSE(0 {vdd} {tstart+shift_phi1} 1n 1n 174n {tcycle} 4)
vphi1e phi1e_source 0 PULSE(0 {vdd} {tstart+shift_phi1e} 1n 1n 149n {tcycle} 4)
vphi2 phi2_source 0 PULSE(0 {vdd} {tstart+200n+shift_phi2} 1n 1n 174n {tcycle} 3)
vphi2e phi2e_source 0 PULSE(0 {vdd} {tstart+200n+shift_phi2e} 1n 1n 149n {tcycle} 3)
vphic phic_source 0 PULSE(0 {vdd} {tstart+375n+shift_phic} 1n 1n 24n {tcycle} 3)

* Phase source resistance into the kit buffers
rphir phir_source phir 1k
rphire phire_source phire 1k
rmode mode_source mode 1k
rphi1 phi1_source phi1 1k
rphi1e phi1e_source phi1e 1k
rphi2 phi2_source phi2 1k
rphi2e phi2e_source phi2e 1k
rphic phic_source phic 1k

* Comparator inputs at the full output swing, positive, negative and positive in cycles 0, 1 and 2
* Each level changes in slot 4, so every strobe changes the digit (0 to +1, +1 to -1, -1 to +1).
* The 3 kOhm stands for the amplifier output, as in the comparator bench.
* The first strobe comes 0.775 us after the supply ramp, while the ladder taps still settle by tens of mV,
* which the 0.6 V overdrive makes harmless.
vop op_source 0 PWL(0 0 400n {vcm+vswing/2} {tstart+tcycle+100n} {vcm+vswing/2} {tstart+tcycle+105n} {vcm-vswing/2}
+ {tstart+2*tcycle+100n} {vcm-vswing/2} {tstart+2*tcycle+105n} {vcm+vswing/2})
von on_source 0 PWL(0 0 400n {vcm-vswing/2} {tstart+tcycle+100n} {vcm-vswing/2} {tstart+tcycle+105n} {vcm+vswing/2}
+ {tstart+2*tcycle+100n} {vcm+vswing/2} {tstart+2*tcycle+105n} {vcm-vswing/2})
rop op_source voutp 3k
ron on_source voutn 3k
cwirep voutp 0 10f
cwiren voutn 0 10f

* Converter inputs at the common mode
vinp inp_source 0 dc {vcm} PWL(0 0 400n {vcm})
rinp inp_source inp 500
vinn inn_source 0 dc {vcm} PWL(0 0 400n {vcm})
rinn inn_source inn 500

* Bias, logic, decision and core as hosic_adc wires them
* The amplifier outputs are left apart from VOUTP and VOUTN, which the bench drives.
xbias vdd 0 ibias vbn vbnc vbpc hosic_bias
xlogic vdd 0 phir phire phi1 phi1e phi2 phi2e phic mode hip hin lop lon
+ strobe cmphi cmplo r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb
+ p2_en p2_enb cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_logic
xcore vdd 0 inp inn refp refn cm sum voutp voutn aoutp aoutn vbn vbnc vbpc
+ r_en r_enb re_en re_enb i1_en i1_enb c1_en c1_enb tie_en tie_enb p2_en p2_enb
+ cmr_en cmr_enb m_en m_enb mo_en mo_enb dp_en dp_enb dn_en dn_enb dz_en dz_enb hosic_integrator
xdecision vdd 0 refp refn voutp voutn strobe hip hin lop lon hosic_decision
cwstrobe strobe 0 20f
cloadh cmphi 0 5f
cloadl cmplo 0 5f

.control
save v(vdd) v(p2_en) v(cmphi) v(cmplo) v(dp_en) v(dp_enb) v(dn_en) v(dn_enb) v(dz_en) v(dz_enb)
+ v(i1_en) v(i1_enb) v(c1_en) v(c1_enb)

* Least margins over every run, in seconds, and a flag for any failed check
* Values that must outlive a run are kept as variables, since vectors stay behind in the plot of each analysis.
set dac_least = 1
set phase1_least = 1
set failed = 0

* Run the nominal timing, then each phase input 1 ns early and 1 ns late
set first = 1
foreach input phir phire phi1 phi1e phi2 phi2e phic mode
  foreach shift 0 -1n 1n
    let wanted = $first
    if $shift ne 0
      let wanted = 1
    end
    if wanted eq 1
      alterparam shift_$input = $shift
      reset
      tran 1n 2.2u 0 5n
      set run_dac = 1
      set run_phase1 = 1
      set label = "$input $shift"
      if $shift eq 0
        set label = nominal
      end

      * Check that reset left the digit at 0
      meas tran hi_start find v(cmphi) at=1.1u
      meas tran lo_start find v(cmplo) at=1.1u
      meas tran supply find v(vdd) at=1.1u
      let high = 0.9*supply
      let low = 0.1*supply
      set high = "$&high"
      set low = "$&low"
      if hi_start gt $low
        echo "$label: the HI latch was not cleared in reset"
        set failed = 1
      end
      if lo_start lt $high
        echo "$label: the LO latch was not set in reset"
        set failed = 1
      end

      * Read each cycle from slot 12, inside PHI2E, to slot 7 of the next cycle
      let cycle = 0
      while cycle lt 3
        let tref = 800n + 400n*cycle + 300n
        let tend = tref + 290n
        let tcheck = tref + 200n

        * Find where P2_EN has fallen to 10 % of the supply
        let p2_fall = 0
        meas tran p2_fall when v(p2_en)=$low fall=1 td=$&tref
        if p2_fall le tref
          echo "$label: P2_EN does not fall in cycle $&cycle"
          set failed = 1
        end

        * Check the digit strobed in this cycle, +1 (both outputs high) or -1 (both low)
        let expected = 1
        if cycle eq 1
          let expected = 0
        end
        meas tran hi_end find v(cmphi) at=$&tcheck
        meas tran lo_end find v(cmplo) at=$&tcheck
        if (hi_end gt $high) ne expected
          echo "$label: CMPHI wrong after the strobe of cycle $&cycle"
          set failed = 1
        end
        if (lo_end gt $high) ne expected
          echo "$label: CMPLO wrong after the strobe of cycle $&cycle"
          set failed = 1
        end

        * Time the first move of each enable off its phase-2 rail, the six DAC enables first
        let index = 0
        set cycle_dac = 1
        set cycle_phase1 = 1
        foreach enable dp_en dp_enb dn_en dn_enb dz_en dz_enb i1_en i1_enb c1_en c1_enb
          meas tran rest find v($enable) at=$&tref
          meas tran top max v($enable) from=$&tref to=$&tend
          meas tran bottom min v($enable) from=$&tref to=$&tend
          let move = 0
          if rest gt $high
            if bottom lt $high
              meas tran move when v($enable)=$high fall=1 td=$&tref
            end
          else
            if rest lt $low
              if top gt $low
                meas tran move when v($enable)=$low rise=1 td=$&tref
              end
            else
              echo "$label: $enable is off its rail in phase 2 of cycle $&cycle"
              set failed = 1
            end
          end

          * Keep the least margin of the DAC enables and of the phase-1 enables apart
          if move gt tref
            let margin = move - p2_fall
            if index lt 6
              if margin lt $cycle_dac
                set cycle_dac = "$&margin"
              end
            else
              if margin lt $cycle_phase1
                set cycle_phase1 = "$&margin"
              end
            end
          end
          let index = index + 1
        end

        * Check that PHI2 moved a DAC enable and PHI1 a phase-1 enable, since a margin left at 1 s was not measured
        if $cycle_dac ge 1
          echo "$label: no DAC enable moves after phase 2 of cycle $&cycle"
          set failed = 1
        end
        if $cycle_phase1 ge 1
          echo "$label: no phase-1 enable moves after phase 2 of cycle $&cycle"
          set failed = 1
        end
        if $cycle_dac lt $run_dac
          set run_dac = $cycle_dac
        end
        if $cycle_phase1 lt $run_phase1
          set run_phase1 = $cycle_phase1
        end
        let cycle = cycle + 1
      end

      * Keep the least margins of the run
      let dac_ns = 1e9*$run_dac
      let phase1_ns = 1e9*$run_phase1
      echo "$label: DAC enables $&dac_ns ns, phase-1 enables $&phase1_ns ns after P2_EN"
      if $run_dac lt $dac_least
        set dac_least = $run_dac
      end
      if $run_phase1 lt $phase1_least
        set phase1_least = $run_phase1
      end
      alterparam shift_$input = 0
      destroy
    end
  end
  set first = 0
end

* Report the least margins, if every check held
if $failed eq 0
  let race_margin_ns = 1e9*$dac_least
  let phase1_margin_ns = 1e9*$phase1_least
  print race_margin_ns
  print phase1_margin_ns
else
  echo "a check failed, so no margin is given"
end
.endc
.end
