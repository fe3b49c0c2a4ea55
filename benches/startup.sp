fatmix bias start-up testbench
* ----------------------------------------------------------------------------------------------
* startup: bias start-up, supply dip and rail tone
* ----------------------------------------------------------------------------------------------

* tt, 1.8 V and 27 C when run by hand from benches/. signoff puts the corner's models,
* temperature, vdd and ramp_us (10 and 1000 us) in their place.
.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 ramp_us=10 vstart=0 en_off=0 en_at_us=2

* ---- supply ----
* Ramp from vstart in ramp_us, 20 us hold, 1 us dip to 0.9 V, 20 us hold. op, ac and dc take the
* final supply, tran follows the pwl.
Vsup vdd 0 dc {vdd} ac 1 pwl(0 {vstart} {ramp_us*1e-6} {vdd} {ramp_us*1e-6+20e-6} {vdd} {ramp_us*1e-6+20.1e-6} 0.9 {ramp_us*1e-6+21.1e-6} 0.9 {ramp_us*1e-6+21.2e-6} {vdd} {ramp_us*1e-6+41.2e-6} {vdd})
* ramp_us and en_at_us as node voltages, so that .control can place its windows
Vpr pr 0 dc {ramp_us}
Vpe pe 0 dc {en_at_us}

* ---- en ----
* From a 1 kohm driver on the supply. en_off = 0 holds it high through the ramp; en_off = 1 holds
* it low until en_at_us, then raises it in 0.2 ns.
Ven en_drive vdd dc 0 pwl(0 {-en_off*vdd} {en_at_us*1e-6} {-en_off*vdd} {en_at_us*1e-6+0.2e-9} 0)
Ren en_drive en 1k

* ---- bias block and trim DAC ----
* bias supply through an ammeter. Node v_lo carries the v_cas output.
Vmb vdd vdd_bias 0
xbias vdd_bias 0 en nb nbo pb pbl i_dac v_g1 v_b2 v_lo wkb on bias
* wkb drives the gates of the core's four wake switches
xlwk vdd wkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
* DAC at code 16, outputs held by sources
xdac trim4 0 0 0 0 i_dac ifb_p ifb_n vdd 0 trim_dac
Vt4 trim4 0 dc {vdd}
Vfp ifb_p 0 0.45
Vfn ifb_n 0 0.45

* ---- mirror loads of the macro ----
* 440 nfet units on nbo (tail 140, follower sinks 300) and 56 pfet units on pbl (bleed), with their
* drains on sources that read a unit's current. The pfet drains sit at 0 V, because a higher level
* forward-biases them while vdd is down.
xlnb dln nbo 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=440
Vln dln 0 0.45
xlpb dlp pbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=56
Vlp dlp 0 0

* ---- core's equation, loop opened at nb ----
* A forced 2I into copies of xmr and xmr2 sets V_GS1. Sixteen copies of xm2 on a copy of R_B feed
* copies of xm4a-b, and copies of xm3a-b with their drain held at V_GS1 return 2 I3(I). The live
* current solves I3(I) = I. The zero state solves it too, so the sweep starts at 1 uA a unit.
* Sizes must follow xmr, xmr2, xm2a-p, xrb, xm3a-b and xm4a-b in cells/bias.spice.
Ieq 0 geq dc 40u
xeq1 geq geq 0   0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xeq2 peq geq seq 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xeqr seq 0 0 sky130_fd_pr__res_high_po w=2.85 l=25.7
xeq4 peq peq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xeq3 deq peq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
Eeq deqx 0 geq 0 1
Vmeq deq deqx 0

* live state for the forced-start op only (tran starts from 0 V)
.nodeset v(nb)=0.83 v(pb)=0.57 v(xbias.ns)=0.12 v(xbias.st)=0

.control
set num_threads=1
* ---- live value, a forced-start op at the final supply ----
op
let ilive = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id]
let gm_r = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[gm] + @m.xbias.xmr.msky130_fd_pr__nfet_01v8[gds]
let i_live_ua = ilive*1e6
print i_live_ua
set ilive = "$&ilive"
set gm_r = "$&gm_r"
let iln = -i(vln)/440
let ilp = i(vlp)/56
let ifp = -i(vfp)
set iln = "$&iln"
set ilp = "$&ilp"
set ifp = "$&ifp"
let idd_bias_ua = i(vmb)*1e6
let i_fb_ua = -i(vfp)*1e6
let v_b2 = v(v_b2)
print idd_bias_ua i_fb_ua v_b2
let rus = v(pr)
set rus = "$&rus"
let vfinal = v(vdd)
set vfinal = "$&vfinal"
let ten = v(pe)*1e-6
set ten = "$&ten"

* ---- 20 mV, 50 MHz rail tone ----
* transfers from the supply's ac 1 V, scaled to 20 mV
ac lin 1 50meg 50meg
let tone_vb2_mv = mag(v(v_b2))*20
let tone_iref_pct = mag(v(nb))*$gm_r*0.02/$ilive*100
let tone_nunit_pct = mag(i(vln))/440*0.02/$iln*100
let tone_punit_pct = mag(i(vlp))/56*0.02/$ilp*100
let tone_ifb_pct = mag(i(vfp))*0.02/$ifp*100
print tone_vb2_mv tone_iref_pct tone_nunit_pct tone_punit_pct tone_ifb_pct

* ---- core's equation, from a sweep of the forced current ----
* i_ref_eq equals i_live at the corners. In a mismatch sample the copies carry their own
* mismatch, so the two differ by the core's offset (up to about 15%).
save @m.xeq1.msky130_fd_pr__nfet_01v8[id] i(vmeq)
dc ieq 2u 120u 0.1u
let i1 = @m.xeq1.msky130_fd_pr__nfet_01v8[id]
let d = i(vmeq) - i1
let idx = vector(length(d))
let k = vecmax((d gt 0)*idx)
let kl = length(d) - 1
if (k < kl) and (d[0] > 0)
  let k1 = k + 1
  let i_ref_eq_ua = (i1[k] + d[k]*(i1[k1] - i1[k])/(d[k] - d[k1]))/2*1e6
  print i_ref_eq_ua
else
  echo "no crossing of the core's equation in 1 to 60 uA a unit: i_ref_eq_ua not printed"
end

* ---- supply ramp, hold, dip and hold ----
let t1 = $rus*1e-6
let t2 = t1 + 20e-6
let t3 = t1 + 21.2e-6
let tstop = t1 + 41.2e-6
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
set tstop = "$&tstop"
save @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id] @m.xbias.xsu1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xsu3.msky130_fd_pr__nfet_01v8[id] i(vmb)
tran 10n $tstop 0 50n
let ir = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id]
let isu = abs(@m.xbias.xsu1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xsu3.msky130_fd_pr__nfet_01v8[id])
let err = abs(ir/$ilive - 1)
let runlen = $tstop*1e6
* settle_us, from the end of the ramp until I_ref stays within 2% of i_live, up to the dip.
* A core that never comes within 10% of i_live gives the run's length.
let w1 = (time ge $t1) and (time le $t2)
let tl1 = vecmax(w1*(err gt 0.02)*time)
let near1 = vecmin(err + (1 - w1)*1e9)
let settle_us = 0
if tl1 > 0
  let settle_us = (tl1 - $t1)*1e6
end
if near1 > 0.1
  let settle_us = runlen
end
* settle_dip_us, the same from the end of the dip to the end of the run
let w2 = time ge $t3
let tl2 = vecmax(w2*(err gt 0.02)*time)
let near2 = vecmin(err + (1 - w2)*1e9)
let settle_dip_us = 0
if tl2 > 0
  let settle_dip_us = (tl2 - $t3)*1e6
end
if near2 > 0.1
  let settle_dip_us = runlen
end
* start-up current once live, the larger of the last 2 us before the dip and of the run
let wa = (time ge ($t2 - 2e-6)) and (time le $t2)
let wb = time ge ($tstop - 2e-6)
let isa = mean(wa*isu)/mean(wa)
let isb = mean(wb*isu)/mean(wb)
let i_startup_ua = ((isa gt isb)*isa + (isa le isb)*isb)*1e6
let i_ref_ua = mean(wb*ir)/mean(wb)*1e6
print settle_us settle_dip_us i_startup_ua i_ref_ua

* ---- en rising with the supply settled ----
* The supply starts at its final value and en rises at en_at_us from the off state. settle_en_us
* is counted from en rising as settle_us is from the ramp's end; wake_pulse_us is how long wkb
* stays under half the supply; i_off_ua is the bias block's supply current over the last
* microsecond before en rises.
* Only the 10 us ramp run takes it: the rows that read it name that ramp, and at ff_cold it
* costs two minutes a run.
if $rus < 100
  alterparam vstart = $vfinal
  alterparam en_off = 1
  reset
  save @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id] i(vmb) v(wkb) v(en)
  tran 2n 12u 0 10n
  let ir = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id]
  let err = abs(ir/$ilive - 1)
  let w3 = time ge $ten
  let tl3 = vecmax(w3*(err gt 0.02)*time)
  let near3 = vecmin(err + (1 - w3)*1e9)
  let settle_en_us = 0
  if tl3 > 0
    let settle_en_us = (tl3 - $ten)*1e6
  end
  if near3 > 0.1
    let settle_en_us = 10
  end
  let wlow = w3*(v(wkb) lt $vfinal/2)
  let wake_pulse_us = 0
  if vecmax(wlow) > 0
    let wake_pulse_us = (vecmax(wlow*time) - $ten)*1e6
  end
  let woff = (time ge ($ten - 1e-6)) and (time lt $ten)
  let i_off_ua = mean(woff*i(vmb))/mean(woff)*1e6
  print settle_en_us wake_pulse_us i_off_ua
end
.endc
.end
