falrake slicer memory: the input that flips a decision after six decision histories, with the lane's slicer cluster

.include header.spice
.include cells.spice

.param vcm={0.817*vdd}
.param tck=125p
.param tedge=15p
.param rctle=180
* Probe inputs in mV, one after a 1 and one after a 0 for every history
.param probe_opposite_one=0 probe_opposite_zero=0
.param probe_alternating_one=0 probe_alternating_zero=0
.param probe_repeated_one=0 probe_repeated_zero=0
.param probe_pairs_1mv_one=0 probe_pairs_1mv_zero=0
.param probe_pairs_2mv_one=0 probe_pairs_2mv_zero=0
.param probe_alternating_1mv_one=0 probe_alternating_1mv_zero=0

vdd vdd 0 {vdd}

* CLOCKS
* 8 GHz from 50 ohm with 15 ps edges into the lane's clock buffer, the first ckp rise at 100 ps, every slicer in
* precharge at the start. Each phase carries three slicers and two muxes as in the lane, tap 2's clock load as a
* capacitor, and the deserialiser's first stage as 1 fF; cko also drives the divider's delay cell.
vckp ckp_source 0 pulse(0 {vdd} 100p {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_source 0 pulse(0 {vdd} {100p+tck/2} {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_source ckp 50
rckn ckn_source ckn 50
xbuf ckp ckn cke cko ckd vdd 0 ckbuf
ctap2_e cke 0 0.44f
ctap2_o cko 0 0.44f
cdeser_e cke 0 1f
cdeser_o cko 0 1f
xdelay cko cklate vdd 0 ckdly
cdivider_cells ckd 0 0.3f

* HISTORIES
* Decision k of a cke slicer is taken at the cke rise near 122 + 125k ps and its input changes at 65 + 125k ps,
* just after the previous decision's precharge begins; a cko slicer runs 62.5 ps later. Decision 0 lets the slicer
* settle, decisions 1 to 4 form the history of the probe after a 1 (decision 5), and decisions 6 to 9 that of the
* probe after a 0 (decision 10). Every source gives half the differential input; its mirror gives the other half.
*   opposite         0 0 0 0 1 P  1 1 1 0 P   at 10 mV, cke
*   alternating      1 0 1 0 1 P  1 0 1 0 P   at 10 mV, cke
*   repeated         1 1 1 1 1 P  0 0 0 0 P   at 10 mV, cke
*   pairs_1mv        1 0 0 1 1 P  1 1 0 0 P   at 1 mV, cko
*   pairs_2mv        1 0 0 1 1 P  1 1 0 0 P   at 2 mV, cko
*   alternating_1mv  1 0 1 0 1 P  1 0 1 0 P   at 1 mV, cko
vcommon common 0 {vcm}
vopposite ip_opposite common pwl(0 -5m 190p -5m 205p -5m 315p -5m 330p -5m 440p -5m 455p -5m 565p -5m 580p 5m
+ 690p 5m 705p {probe_opposite_one*0.5m} 815p {probe_opposite_one*0.5m} 830p 5m 940p 5m 955p 5m 1065p 5m
+ 1080p 5m 1190p 5m 1205p -5m 1315p -5m 1330p {probe_opposite_zero*0.5m})
valternating ip_alternating common pwl(0 5m 190p 5m 205p -5m 315p -5m 330p 5m 440p 5m 455p -5m 565p -5m 580p 5m
+ 690p 5m 705p {probe_alternating_one*0.5m} 815p {probe_alternating_one*0.5m} 830p 5m 940p 5m 955p -5m 1065p -5m
+ 1080p 5m 1190p 5m 1205p -5m 1315p -5m 1330p {probe_alternating_zero*0.5m})
vrepeated ip_repeated common pwl(0 5m 690p 5m 705p {probe_repeated_one*0.5m} 815p {probe_repeated_one*0.5m}
+ 830p -5m 1315p -5m 1330p {probe_repeated_zero*0.5m})
vpairs_1mv ip_pairs_1mv common pwl(0 0.5m 252.5p 0.5m 267.5p -0.5m 502.5p -0.5m 517.5p 0.5m
+ 752.5p 0.5m 767.5p {probe_pairs_1mv_one*0.5m} 877.5p {probe_pairs_1mv_one*0.5m} 892.5p 0.5m 1127.5p 0.5m
+ 1142.5p -0.5m 1377.5p -0.5m 1392.5p {probe_pairs_1mv_zero*0.5m})
vpairs_2mv ip_pairs_2mv common pwl(0 1m 252.5p 1m 267.5p -1m 502.5p -1m 517.5p 1m
+ 752.5p 1m 767.5p {probe_pairs_2mv_one*0.5m} 877.5p {probe_pairs_2mv_one*0.5m} 892.5p 1m 1127.5p 1m
+ 1142.5p -1m 1377.5p -1m 1392.5p {probe_pairs_2mv_zero*0.5m})
valternating_1mv ip_alternating_1mv common pwl(0 0.5m 252.5p 0.5m 267.5p -0.5m 377.5p -0.5m 392.5p 0.5m
+ 502.5p 0.5m 517.5p -0.5m 627.5p -0.5m 642.5p 0.5m 752.5p 0.5m 767.5p {probe_alternating_1mv_one*0.5m}
+ 877.5p {probe_alternating_1mv_one*0.5m} 892.5p 0.5m 1002.5p 0.5m 1017.5p -0.5m 1127.5p -0.5m 1142.5p 0.5m
+ 1252.5p 0.5m 1267.5p -0.5m 1377.5p -0.5m 1392.5p {probe_alternating_1mv_zero*0.5m})

* SLICERS, THEIR THRESHOLDS AND MUXES
* Each slicer sees a source resistance standing for the CTLE's output, and its own threshold DAC at code 128 as
* the DAC's outputs show it: 0.817 vdd behind the ladder's output resistance, 50k || 99.28k || 28.864k, and the
* 120 fF holding capacitor to vdd on each output. The holding capacitors integrate the slicer's own kick over
* about 2 ns, so a resistor alone would hide that part of the memory; the DAC's 32 static switches would only
* add run time. On each phase the first slicer is the selected input of a data mux, the second its other input,
* and the third sits on both inputs of a forced mux, as the error slicer and its dummy do in the lane.
.subckt probe_slicer ip common clk q qb vdd vss
ein in common ip common -1
rip ip inp {rctle}
rin in inn {rctle}
vthreshold threshold vss {vcm}
rthp threshold thp {15.45k*rscale}
rthn threshold thn {15.45k*rscale}
cthp thp vdd {120f*cscale}
cthn thn vdd {120f*cscale}
xslicer inp inn thp thn clk q qb vdd vss slicer
cw1 inp vss {0.15f*wire}
cw2 inn vss {0.15f*wire}
cw3 thp vss {0.15f*wire}
cw4 thn vss {0.15f*wire}
cw5 q vss {0.15f*wire}
cw6 qb vss {0.15f*wire}
.ends probe_slicer
xopposite ip_opposite common cke q_opposite qb_opposite vdd 0 probe_slicer
xalternating ip_alternating common cke q_alternating qb_alternating vdd 0 probe_slicer
xrepeated ip_repeated common cke q_repeated qb_repeated vdd 0 probe_slicer
xpairs_1mv ip_pairs_1mv common cko q_pairs_1mv qb_pairs_1mv vdd 0 probe_slicer
xpairs_2mv ip_pairs_2mv common cko q_pairs_2mv qb_pairs_2mv vdd 0 probe_slicer
xalternating_1mv ip_alternating_1mv common cko q_alternating_1mv qb_alternating_1mv vdd 0 probe_slicer
xmux_even q_opposite qb_opposite q_alternating qb_alternating 0 vdd vdd vdd cke de deb vdd 0 dfe_mux
xmux_error q_repeated qb_repeated q_repeated qb_repeated 0 vdd vdd 0 cke ee eeb vdd 0 dfe_mux
xmux_odd q_pairs_1mv qb_pairs_1mv q_pairs_2mv qb_pairs_2mv 0 vdd vdd vdd cko do dob vdd 0 dfe_mux
xmux_dummy q_alternating_1mv qb_alternating_1mv q_alternating_1mv qb_alternating_1mv 0 vdd vdd 0 cko ee_dummy
+ ee_dummyb vdd 0 dfe_mux

* WIRE LOADS
cw1 cke 0 {0.15f*wire}
cw2 cko 0 {0.15f*wire}
cw3 ckd 0 {0.15f*wire}
cw4 de 0 {0.15f*wire}
cw5 deb 0 {0.15f*wire}
cw6 do 0 {0.15f*wire}
cw7 dob 0 {0.15f*wire}
cw8 ee 0 {0.15f*wire}
cw9 eeb 0 {0.15f*wire}
cw10 ee_dummy 0 {0.15f*wire}
cw11 ee_dummyb 0 {0.15f*wire}
cw12 cklate 0 {0.15f*wire}

* Every run starts from uic with the slicers in precharge. The DAC outputs start at their code-128 level, 0.817 vdd,
* and vdd is named so that their holding capacitors start with the right voltage across them; left to uic, the
* threshold pairs would start near vdd and take the whole run to come down.
.ic v(vdd)={vdd}
.ic v(xopposite.thp)={vcm} v(xopposite.thn)={vcm} v(xalternating.thp)={vcm} v(xalternating.thn)={vcm}
.ic v(xrepeated.thp)={vcm} v(xrepeated.thn)={vcm} v(xpairs_1mv.thp)={vcm} v(xpairs_1mv.thn)={vcm}
.ic v(xpairs_2mv.thp)={vcm} v(xpairs_2mv.thn)={vcm} v(xalternating_1mv.thp)={vcm} v(xalternating_1mv.thn)={vcm}
.tran 0.25p 1545p 0 1p uic

.control
set num_threads=1
* Every probe is bisected between ±4 mV, seven passes to 63 µV. A decision is read on q just before the next
* rise of its clock, since q holds through the precharge phase: decision k at 225 + 125k ps on cke and 62.5 ps
* later on cko. Decision 6 follows a probe, so it counts as a history decision but never as a repeated one.
let high = vector(12)*0 + 4
let low = vector(12)*0 - 4
compose wanted_opposite values 0 0 0 0 1 0 1 1 1 0 0
compose wanted_alternating values 1 0 1 0 1 0 1 0 1 0 0
compose wanted_repeated values 1 1 1 1 1 0 0 0 0 0 0
compose wanted_pairs_1mv values 1 0 0 1 1 0 1 1 0 0 0
compose wanted_pairs_2mv values 1 0 0 1 1 0 1 1 0 0 0
compose wanted_alternating_1mv values 1 0 1 0 1 0 1 0 1 0 0
let wrong_history = 0
let wrong_first = 0
let wrong_repeat_1mv = 0
let wrong_repeat_10mv = 0
let pass = 0
while pass < 7
  let index = 0
  foreach name opposite alternating repeated pairs_1mv pairs_2mv alternating_1mv
    foreach after one zero
      let try = (high[index] + low[index])/2
      set value = "$&try"
      alterparam probe_{$name}_{$after} = $value
      let index = index + 1
    end
  end
  reset
  tran 0.25p 1545p 0 1p uic
  let half = v(vdd)[0]/2

  * HISTORY DECISIONS
  let index = 0
  foreach name opposite alternating repeated pairs_1mv pairs_2mv alternating_1mv
    let start = 225p
    if index > 2
      let start = 287.5p
    end
    let expected = wanted_$name
    foreach decision 1 2 3 4 6 7 8 9
      let moment = start + $decision*125p
      meas tran history_{$name}_{$decision} find v(q_{$name}) at=$&moment
      let decided = history_{$name}_{$decision} gt half
      let right = expected[$decision]
      let before = $decision - 1
      let repeats = right eq expected[before]
      if $decision = 6
        let repeats = 0
      end
      if decided ne right
        let wrong_history = wrong_history + 1
        echo "slicer_memory: $name decision $decision came out wrong"
        if pass = 0
          let wrong_first = wrong_first + 1
          if repeats and index < 3 and index ne 1
            let wrong_repeat_10mv = wrong_repeat_10mv + 1
          end
          if repeats and index = 3
            let wrong_repeat_1mv = wrong_repeat_1mv + 1
          end
        end
      end
    end
    let index = index + 1
  end

  * CLOCK TO Q
  * On the first pass only. Clock to q is the later of q and qb crossing mid-supply after the clock crosses it, on
  * the decisions that change q (alternating histories). A repeated decision leaves q still, so its clock to q is
  * that of the changing decisions plus the difference in drive, the first of omb and opb to cross mid-supply.
  * Decision 6 follows a probe and is left out.
  if pass = 0
    let which = 0
    foreach name alternating repeated alternating_1mv pairs_1mv
      let clock = v(cke)
      if which > 1
        let clock = v(cko)
      end
      let omb = v(x{$name}.xslicer.omb)
      let opb = v(x{$name}.xslicer.opb)
      let expected = wanted_$name
      let q_time = 0
      let change_drive = 0
      let repeat_drive = 0
      foreach decision 2 3 4 7 8 9
        let rise = $decision + 1
        meas tran edge_{$name}_{$decision} when clock=$&half rise=$&rise
        let edge = edge_{$name}_{$decision}
        let drive = 1
        foreach node omb opb
          meas tran drive_{$node}_{$name}_{$decision} when $node=$&half rise=1 td=$&edge
          let node_drive = drive_{$node}_{$name}_{$decision} - edge
          if node_drive < drive
            let drive = node_drive
          end
        end
        let before = $decision - 1
        if expected[$decision] ne expected[before]
          foreach output q qb
            meas tran cross_{$output}_{$name}_{$decision} when v({$output}_{$name})=$&half cross=1 td=$&edge
            let output_time = cross_{$output}_{$name}_{$decision} - edge
            if output_time > q_time
              let q_time = output_time
            end
          end
          if drive > change_drive
            let change_drive = drive
          end
        else
          if drive > repeat_drive
            let repeat_drive = drive
          end
        end
      end
      let q_ps = q_time*1e12
      let change_ps = change_drive*1e12
      let repeat_ps = repeat_drive*1e12
      set q_$name = "$&q_ps"
      set change_$name = "$&change_ps"
      set repeat_$name = "$&repeat_ps"
      let which = which + 1
    end
  end

  * PROBE DECISIONS
  let index = 0
  foreach name opposite alternating repeated pairs_1mv pairs_2mv alternating_1mv
    let start = 225p
    if index > 5
      let start = 287.5p
    end
    let decision = 5
    foreach after one zero
      let moment = start + decision*125p
      meas tran probe_{$name}_{$after}_q find v(q_{$name}) at=$&moment
      let try = (high[index] + low[index])/2
      let decided = probe_{$name}_{$after}_q gt half
      if decided
        let high[index] = try
      else
        let low[index] = try
      end
      let index = index + 1
      let decision = 10
    end
  end
  let pass = pass + 1
end

* CLOCK TO Q FIGURES
let tcq_10mv = $q_alternating
let tcq_1mv = $q_alternating_1mv
let tcq_10mv_repeat = tcq_10mv + $repeat_repeated - $change_alternating
let tcq_1mv_repeat = tcq_1mv + $repeat_pairs_1mv - $change_alternating_1mv
echo "slicer_repeat_wrong_1mv = $&wrong_repeat_1mv"
echo "slicer_repeat_wrong_10mv = $&wrong_repeat_10mv"
echo "slicer_history_wrong = $&wrong_first"
echo "slicer_tcq_1mv_ps = $&tcq_1mv"
echo "slicer_tcq_10mv_ps = $&tcq_10mv"
echo "slicer_tcq_1mv_repeat_ps = $&tcq_1mv_repeat"
echo "slicer_tcq_10mv_repeat_ps = $&tcq_10mv_repeat"

* FLIPS
* A history decision that came out wrong on any pass leaves no history to measure after, and a probe whose
* decision never changed over its passes has no flip inside ±4 mV.
if wrong_history > 0
  echo "slicer_memory: $&wrong_history history decisions came out wrong over the passes"
  quit 1
end
let index = 0
foreach name opposite alternating repeated pairs_1mv pairs_2mv alternating_1mv
  foreach after one zero
    if high[index] gt 3.99 or low[index] lt -3.99
      echo "slicer_memory: the probe after $name, $after, did not flip within ±4 mV"
      quit 1
    end
    let flip = (high[index] + low[index])/2
    echo "slicer_flip_{$name}_{$after}_mv = $&flip"
    let index = index + 1
  end
end
.endc
.end
