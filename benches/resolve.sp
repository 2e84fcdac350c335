resolve bench: DFE slice pair trip points, resolve time and loop slack
* ----------------------------------------------------------------------------
* resolve.sp: DFE slice pair trip points, resolve and loop slack
* ----------------------------------------------------------------------------

* models, cells and corner of a run by hand at tt; signoff and
* benches/resolve.py put the corner's own in their place
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/cells/rx_summer.spice
.include ../build/cells/tap_dac.spice
.include ../build/cells/slicer.spice
.param vdd=0.70 vddq=0.50 rscale=1.0 cscale=1.0 wscale=1.0

.include ../build/spice/dfe_pair.sp
.include ../build/spice/dfe_bench.sp

* a 1 nA shunt per node keeps the floating tap node off a singular first step
.option rshunt=1e9 klu

* The three stages share one deck, so that each runs only its own devices:
* .if picks the circuit, and the control block moves on with alterparam and
* reset. A negative lead (s) takes the locked corner's clk_b lead below.
.param lead=-1
.param stage=0 loop_code=0 clk_lead=0 lo=0.1 hi=0.15
.csparam given_lead = {lead}
.csparam supply = {vdd}

.if (stage == 0)

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Vpad  pad 0 dc 0.125 ac 1
Rpad  pad in 20
xtrip in vdd 0 trip_bank

.elseif (stage == 1)

* ----------------------------------------------------------------------------
* Slicer clock pin
* ----------------------------------------------------------------------------
Vdd        vdd       0 {vdd}
Vslc_in    slc_in    0 0.2
Vclk       clk_src   0 pulse(0 {vdd} 20p 20p 20p 80p 200p)
Rclk       clk_src   clk_meter 100
Vclk_meter clk_meter clk 0
Xslc       slc_in slc_in clk q qb vdd 0 slicer

.else

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
xcase vdd loop_case code={loop_code} lo={lo} hi={hi} lead={clk_lead}
.if (loop_code == 16)
* its clocks and deserialiser inputs draw from vdd as well
xenergy vdd energy_pair code={loop_code} lo={lo} hi={hi} lead={clk_lead}
.endif

.endif

.control
set wr_singlescale
set wr_vecnames

* UI and loop_stimulus's first clk_a edge at the pad (edge0)
let ui = 1 / 9.6e9
let first_edge = 100e-12
let tstop = first_edge + 8 * ui
compose decision_a values 0 1 0 0
compose decision_b values 0 0 1 0

* Each run makes a plot of its own, and only the const plot is read from all
* of them, so the trip points and the worst supply are kept there.
let supply_ma = 0
foreach code 0 16 31
  let trip_lo$code = 0
  let trip_hi$code = 0
end

* ----------------------------------------------------------------------------
* Stage 0: pad capacitance and trip points
* ----------------------------------------------------------------------------
ac lin 1 1e9 1e9
let cin_in_ff = imag((v(pad) - v(in)) / 20 / v(in)) / (2 * pi * 1e9) / 64 * 1e15
print cin_in_ff

save pad
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  save xtrip.p_lo$code xtrip.n_lo$code xtrip.p_hi$code xtrip.n_hi$code
end
foreach code 0 16 31
  save @n.xtrip.xlo{$code}.xsum.n5[ids] @n.xtrip.xlo{$code}.xsum.n6[ids] @n.xtrip.xhi{$code}.xsum.n5[ids] @n.xtrip.xhi{$code}.xsum.n6[ids]
end
dc vpad 0.03 0.23 2m
let top = length(pad) - 1
let next = length(pad) - 2

* trip point: the one zero crossing of out_p - out_n, linear between sweep
* points, with the slope and common mode of that segment
echo "code weight_mv gain_lo gain_hi" > tap_table.txt
let gain_ratio = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach side lo hi
    let vd = v(xtrip.p_$side$code) - v(xtrip.n_$side$code)
    let cm = (v(xtrip.p_$side$code) + v(xtrip.n_$side$code)) / 2
    let below = vd[0,$&next]
    let above = vd[1,$&top]
    let flips = (below lt 0) * (above ge 0) + (below gt 0) * (above le 0)
    if mean(flips) * length(flips) ne 1
      echo "Error: code $code, $side: the summer output does not cross zero exactly once"
      quit
    end
    let seg = mean(vector(length(flips)) * flips) * length(flips)
    let slope = (vd[seg+1] - vd[seg]) / (pad[seg+1] - pad[seg])
    let trip = pad[seg] - vd[seg] / slope
    let trip_$side$code = trip
    let gain_$side$code = slope
    let cm_$side$code = cm[seg] + (cm[seg+1] - cm[seg]) * (trip - pad[seg]) / (pad[seg+1] - pad[seg])
    let vd_$side$code = vd
  end
  let lower = gain_lo$code
  let upper = gain_hi$code
  if lower * upper le 0
    echo "Error: code $code: gains of zero or opposite sign"
    quit
  end
  let ratio = abs(upper / lower)
  if ratio lt 1
    let ratio = 1 / ratio
  end
  if ratio gt gain_ratio
    let gain_ratio = ratio
  end
  let weight = (trip_hi$code - trip_lo$code) * 1e3
  echo "$code $&weight $&lower $&upper" >> tap_table.txt
end
print gain_ratio

let tap_span_mv = (trip_hi31 - trip_lo31) * 1e3
let tap_lsb_mv = tap_span_mv / 31
print tap_span_mv tap_lsb_mv

* gain, trip point and common mode at both states: lo is a previous 0
foreach code 0 16 31
  let trip_lo_mv_code$code = (trip_lo$code - 0.125) * 1e3
  let trip_hi_mv_code$code = (trip_hi$code - 0.125) * 1e3
  let gain_lo_code$code = gain_lo$code
  let gain_hi_code$code = gain_hi$code
  let lower = abs(gain_lo$code)
  let upper = abs(gain_hi$code)
  let gain_code$code = lower
  if upper lt lower
    let gain_code$code = upper
  end
  let cm_code$code = cm_lo$code
  if cm_hi$code gt cm_lo$code
    let cm_code$code = cm_hi$code
  end
  print trip_lo_mv_code$code trip_hi_mv_code$code gain_lo_code$code gain_hi_code$code gain_code$code cm_code$code
  let tap_lo$code = @n.xtrip.xlo{$code}.xsum.n5[ids] - @n.xtrip.xlo{$code}.xsum.n6[ids]
  let tap_hi$code = @n.xtrip.xhi{$code}.xsum.n5[ids] - @n.xtrip.xhi{$code}.xsum.n6[ids]
  let const.trip_lo$code = trip_lo$code
  let const.trip_hi$code = trip_hi$code
end

* Settled references of summer B at its own pad level after each decision of
* slicer A, from the DC sweep at the new tap state, so nothing after the
* clk_b edge enters them: the tap current, the output and a band of 10% of
* the tap's own step at that level. A rising decision sets the hi state.
let ref_supply = supply
let ref_ui = ui
let ref_first_edge = first_edge
let ref_tstop = tstop
print ref_supply ref_ui ref_first_edge ref_tstop > loop_refs.txt
let shift_lo = 20e-3
let shift_hi = -20e-3
foreach code 16 31
  if trip_lo$code ge trip_hi$code
    echo "Error: code $code: the trip point with a previous 1 is not above the one with a previous 0"
    quit
  end
  foreach side lo hi
    let level = trip_$side$code + shift_$side
    let tap = tap_$side$code
    let vd = vd_$side$code
    let other = vd_lo$code + vd_hi$code - vd
    let seg = mean(pad lt level) * length(pad) - 1
    let frac = (level - pad[seg]) / (pad[seg+1] - pad[seg])
    let ref_tap_$side$code = tap[seg] + (tap[seg+1] - tap[seg]) * frac
    let ref_vd_$side$code = vd[seg] + (vd[seg+1] - vd[seg]) * frac
    let ref_band_$side$code = 0.1 * abs(other[seg] + (other[seg+1] - other[seg]) * frac - ref_vd_$side$code)
    print ref_tap_$side$code ref_vd_$side$code ref_band_$side$code >> loop_refs.txt
  end
end

* clk_b lead at each locked corner (supply in V, temperature in C, lead in
* ps): the 3 ps that the trimmed duty-cycle error may reach at 3 sigma
* (duty_cycle_trimmed), so the loop holds for any residual that passes it
compose lead_supply values 0.700 0.665 0.665 0.735
compose lead_temp   values 25    105   (-40) (-40)
compose lead_ps     values 3     3     3     3
let temperature = @rpad[temp]
let duty_cycle_error_ps = given_lead * 1e12
if given_lead lt 0
  let row = 0
  while row lt length(lead_ps)
    if abs(supply - lead_supply[row]) lt 1e-3 and abs(temperature - lead_temp[row]) lt 5
      let duty_cycle_error_ps = lead_ps[row]
    end
    let row = row + 1
  end
end
if duty_cycle_error_ps lt 0
  echo "Error: no clk_b lead for $&supply V and $&temperature C: give .param lead"
  quit
end
print duty_cycle_error_ps
let lead = duty_cycle_error_ps * 1e-12
alterparam clk_lead = $&lead
rusage time

* ----------------------------------------------------------------------------
* Stage 1: clock pin charge of one slicer
* ----------------------------------------------------------------------------
alterparam stage = 1
reset
tran 0.5p 100p
meas tran clk_charge integ i(vclk_meter) from=10p to=100p
let cin_clk_ff = abs(clk_charge) / supply * 1e15
print cin_clk_ff
rusage time

* ----------------------------------------------------------------------------
* Stage 2: loop at codes 0, 16 and 31
* ----------------------------------------------------------------------------
* two slices with the pad levels that the trip points give (loop_case); the
* waveforms go to benches/resolve.py --post for settling, resolve time and
* loop slack
alterparam stage = 2
foreach code 0 16 31
  let level = trip_lo$code
  alterparam lo = $&level
  let level = trip_hi$code
  alterparam hi = $&level
  alterparam loop_code = $code
  reset
  save xcase.clk_a xcase.clk_b xcase.qa xcase.qb xcase.xpair.sum_b_p xcase.xpair.sum_b_n @n.xcase.xpair.xsum_b.n5[ids] @n.xcase.xpair.xsum_b.n6[ids] vdd#branch
  if $code eq 16
    save v.xenergy.vdd_sum#branch v.xenergy.vdd_dac#branch v.xenergy.vdd_slc#branch
  end
  tran 0.5p $&tstop 0 0.5p

  * every decision of both slicers, 0.9 UI after its clock edge
  let held_a = v(xcase.qa)
  let held_b = v(xcase.qb)
  let edge = 0
  while edge lt 4
    let sample = mean(time lt first_edge + (2 * edge + 0.9) * ui) * length(time)
    if (held_a[sample] gt supply / 2) ne decision_a[edge]
      echo "Error: code $code: slicer A decided wrongly after clk_a edge $&edge"
      quit
    end
    let sample = mean(time lt first_edge + (2 * edge + 1.9) * ui) * length(time)
    if (held_b[sample] gt supply / 2) ne decision_b[edge]
      echo "Error: code $code: slicer B decided wrongly after clk_b edge $&edge"
      quit
    end
    let edge = edge + 1
  end

  * mean supply over four UI from clk_a edge 1, and at code 16 the energy
  * of each kind of block of the second pair. A meas avg runs on to the
  * time point after its window, so the means are charges over the window.
  let window_start = first_edge + 2 * ui
  let window_end = first_edge + 6 * ui
  let window = window_end - window_start
  meas tran charge_code$code integ i(vdd) from=$&window_start to=$&window_end
  if -charge_code$code / window * 1e3 gt const.supply_ma
    let const.supply_ma = -charge_code$code / window * 1e3
  end
  if $code eq 16
    meas tran charge_summer integ i(v.xenergy.vdd_sum) from=$&window_start to=$&window_end
    meas tran charge_tap_dac integ i(v.xenergy.vdd_dac) from=$&window_start to=$&window_end
    meas tran charge_slicer integ i(v.xenergy.vdd_slc) from=$&window_start to=$&window_end
    let energy_summer_fj_bit = -charge_summer / window * supply / 9.6e9 * 1e15
    let energy_tap_dac_fj_bit = -charge_tap_dac / window * supply / 9.6e9 * 1e15
    let energy_slicer_fj_bit = -charge_slicer / window * supply / 9.6e9 * 1e15
    print energy_summer_fj_bit energy_tap_dac_fj_bit energy_slicer_fj_bit
  end

  * waveforms for the settling measures
  let clk_a = v(xcase.clk_a)
  let clk_b = v(xcase.clk_b)
  let qa = v(xcase.qa)
  let tap_b = @n.xcase.xpair.xsum_b.n5[ids] - @n.xcase.xpair.xsum_b.n6[ids]
  let vd_b = v(xcase.xpair.sum_b_p) - v(xcase.xpair.sum_b_n)
  set numdgt=15
  wrdata loop_{$code}.txt clk_a clk_b qa tap_b vd_b
  rusage time
end
setplot const
print supply_ma
.endc

.end
