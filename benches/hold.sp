Boadex peak detect and hold

* supplies, the hold cell on its own
vdd vdd 0 {vdd}
vsup_in vdd_in 0 {vdd_in}
vddp vddp 0 {vdd}

* bias block with its reference current
xen 0 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
iiref 0 iref dc 10u
ciref iref 0 1p
xb iref en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd_in vdd 0 boadex_bias

* winner pulses on the dummy level: top of range (VBL + 0.38 V), 3000, 770 and 3000 e-
* shape (t/tp)^2 exp(2 (1 - t/tp)) peaking 250 ns after each start
.param tp=250n
bpulse pulse 0 v = 0.352*u(time-2u)*pow((time-2u)/tp,2)*exp(2*(1-(time-2u)/tp))
+ + 0.195*u(time-4u)*pow((time-4u)/tp,2)*exp(2*(1-(time-4u)/tp))
+ + 0.050*u(time-6u)*pow((time-6u)/tp,2)*exp(2*(1-(time-6u)/tp))
+ + 0.195*u(time-8u)*pow((time-8u)/tp,2)*exp(2*(1-(time-8u)/tp))
ewin win 0 vol = 'v(vbl) + 0.028 + v(pulse)'

* channel output, mux on resistance and the wire estimate to the hold cell
cwin win 0 1p
rmux win in 10k
cwire in 0 50f

* clear after power-up and between events, from a kit inverter
vclk nclear 0 pwl(0 0 1u 0 1.01u {vdd} 3.2u {vdd} 3.21u 0 3.6u 0 3.61u {vdd}
+ 5.2u {vdd} 5.21u 0 5.6u 0 5.61u {vdd} 7.2u {vdd} 7.21u 0 7.6u 0 7.61u {vdd})
xclr nclear 0 0 vdd vdd clear sky130_fd_sc_hd__inv_1

x1 in clear vref_pdh ib_pdh hold peak track vddp 0 boadex_pdh
cpeak peak 0 2p

* track flag into a kit inverter
xld_track track 0 0 vdd vdd track_b sky130_fd_sc_hd__inv_1
cld_track track 0 20f

.control
save in hold peak clear track vref_pdh vdd vddp#branch

* events, clears and the 10 us hold
tran 1n 18.7u
meas tran vddv find v(vdd) at=1u
let half = vddv/2

* pedestal: hold against the idle input after clear is released
meas tran hidle find v(hold) at=1.9u
meas tran vidle find v(in) at=1.9u
let pedestal_mv = 1000*(hidle - vidle)
echo "pedestal_mv = $&pedestal_mv"

* held value and overshoot at each amplitude
let over_worst = -1000
foreach ev 1 2 3 4
  let t0 = 2u*$ev
  let t1 = t0 + 1.1u
  meas tran pin max v(in) from=$&t0 to=$&t1
  meas tran hmax max v(hold) from=$&t0 to=$&t1
  meas tran held find v(hold) at=$&t1
  let amp_mv = 1000*(pin - vidle)
  let err_mv = 1000*(held - pin)
  let over_mv = 1000*(hmax - pin)
  echo "amplitude_{$ev}_mv = $&amp_mv"
  echo "track_error_{$ev}_mv = $&err_mv"
  if over_mv > over_worst
    let over_worst = over_mv
  end
end
echo "overshoot_mv = $&over_worst"

* follower gain from hold to peak over the largest event
meas tran pidle find v(peak) at=1.9u
meas tran hbig find v(hold) at=3.1u
meas tran pbig find v(peak) at=3.1u
let follower_gain = (pbig - pidle)/(hbig - hidle)
let follower_shift_mv = 1000*(hidle - pidle)
echo "follower_gain = $&follower_gain"
echo "follower_shift_mv = $&follower_shift_mv"

* clear from the largest held peak: time to within 5 mV of the cleared level
meas tran tclr when v(clear)=$&half rise=1 from=3u
meas tran hclr find v(hold) at=3.58u
meas tran vrefc find v(vref_pdh) at=3.58u
let clear_err = abs(v(hold) - hclr)
meas tran tdone when clear_err=5m cross=last from=3.2u to=3.58u
let clear_ns = 1e9*(tdone - tclr)
let clear_offset_mv = 1000*(hclr - vrefc)
echo "clear_ns = $&clear_ns"
echo "clear_offset_mv = $&clear_offset_mv"

* droop over 10 us after the last event
meas tran hstart find v(hold) at=8.6u
meas tran hend find v(hold) at=18.6u
let droop_mv = 1000*abs(hend - hstart)
echo "droop_mv = $&droop_mv"

* track flag: high on the rise of the largest event, low while it holds
meas tran trk_rise max v(track) from=2u to=2.3u
meas tran trk_hold max v(track) from=8.6u to=18.6u
let track_on_rise = trk_rise gt half
let track_in_droop = trk_hold gt half
echo "track_on_rise = $&track_on_rise"
echo "track_in_droop = $&track_in_droop"

* supply current of the hold cell while it holds
meas tran idd avg vddp#branch from=18u to=18.6u
let pdh_ua = -1e6*idd
echo "pdh_ua = $&pdh_ua"
.endc
.end
