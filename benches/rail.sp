* pistune feedback loops and rail impedance bench

* codes for hand runs; the q code is set per run below
.param fb5=1 fb4=0 fb3=0 fb2=0 fb1=0 fb0=0
.param qb4=0 qb3=0 qb2=0 qb1=0 qb0=0

* supplies
vdd vdd 0 {vdd}
vgnd vss 0 0
vrefs vrefs 0 0.9
rref vrefs vref 50

* code pins
vf5 fs5 0 {fb5*vdd}
vf4 fs4 0 {fb4*vdd}
vf3 fs3 0 {fb3*vdd}
vf2 fs2 0 {fb2*vdd}
vf1 fs1 0 {fb1*vdd}
vf0 fs0 0 {fb0*vdd}
rf5 fs5 fcode5 50
rf4 fs4 fcode4 50
rf3 fs3 fcode3 50
rf2 fs2 fcode2 50
rf1 fs1 fcode1 50
rf0 fs0 fcode0 50
vq4 qs4 0 {qb4*vdd}
vq3 qs3 0 {qb3*vdd}
vq2 qs2 0 {qb2*vdd}
vq1 qs1 0 {qb1*vdd}
vq0 qs0 0 {qb0*vdd}
rq4 qs4 qcode4 50
rq3 qs3 qcode3 50
rq2 qs2 qcode2 50
rq1 qs1 qcode1 50
rq0 qs0 qcode0 50

* signal ports
rinp inp 0 50
rinn inn 0 50
clp voutp 0 1p
cln voutn 0 1p
rload voutp voutn 2k

* macro blocks, wired as in pistune but for the loop breaks
xcore inp inn outp outn vcn vcp vc vq vss biquad
xcrail vc t_co r_co t_ci r_ci pbias nbias vdd vss core_rail
xfdac fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 vcn vcp vc pbias nbias vdd vss freq_dac
xqdac qcode4 qcode3 qcode2 qcode1 qcode0 qset t_da r_da t_db r_db vc vdd vss q_dac
xrail vref qset t_qo r_qo t_qi r_qi vq ibuf vdd vss q_rail
xbuf outp outn voutp voutn ibuf t_bo r_bo shn shn vdd vss out_buffer

* tian probes: outer and inner loop of each rail, the buffer's shunt loop on the plus side,
* and the comparator loops of the q dac's two levels
vp_co t_co r_co dc 0 ac 0
ip_co 0 t_co dc 0 ac 0
vp_ci t_ci r_ci dc 0 ac 0
ip_ci 0 t_ci dc 0 ac 0
vp_qo t_qo r_qo dc 0 ac 0
ip_qo 0 t_qo dc 0 ac 0
vp_qi t_qi r_qi dc 0 ac 0
ip_qi 0 t_qi dc 0 ac 0
vp_bo t_bo r_bo dc 0 ac 0
ip_bo 0 t_bo dc 0 ac 0
vp_da t_da r_da dc 0 ac 0
ip_da 0 t_da dc 0 ac 0
vp_db t_db r_db dc 0 ac 0
ip_db 0 t_db dc 0 ac 0

* test currents into the rails
izq 0 vq dc 0 ac 0
izc 0 vc dc 0 ac 0

.options method=gear reltol=1e-4

.control
set worst_pm = 1000
set worst_ugf = 0
set worst_loop = none
set codes = ( 0 31 )
set loops = ( co ci qo qi bo da db )

foreach code $codes
  * the codes are 0 and 31, so every bit is the code over 31
  alterparam qb4={$code/31}
  alterparam qb3={$code/31}
  alterparam qb2={$code/31}
  alterparam qb1={$code/31}
  alterparam qb0={$code/31}
  reset
  op

  foreach loop $loops
    alter vp_$loop acmag=1
    ac dec 40 1k 10g
    let va = v(t_$loop)
    let ia = i(vp_$loop)
    set pa = $curplot
    alter vp_$loop acmag=0
    alter ip_$loop acmag=1
    ac dec 40 1k 10g
    alter ip_$loop acmag=0
    let vb = v(t_$loop)
    let ib = i(vp_$loop)
    let t = -1/(1-1/(2*({$pa}.ia*vb - {$pa}.va*ib) + {$pa}.va + ib))
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    * a loop whose gain stays below unity at every frequency has no crossover and
    * so no phase margin: it is stable by the small-gain theorem (a rail in dropout,
    * its pass device in triode); any other loop must cross, or its measure fails
    let tmax = vecmax(tm)
    if tmax < 1
      echo "loop $loop, qcode $code: gain below unity at every frequency (largest $&tmax), no crossover"
    else
      meas ac ugf when tm=1 fall=1
      meas ac phase find tp at=ugf
      let pm = 180 + phase
      echo "loop $loop, qcode $code: unity gain $&ugf Hz, phase margin $&pm deg"
      if pm < $worst_pm
        set worst_pm = "$&pm"
        set worst_ugf = "$&ugf"
        set worst_loop = "$loop"
      end
    end
  end
end

* rail impedances at mid code
alterparam qb4=1
alterparam qb3=0
alterparam qb2=0
alterparam qb1=0
alterparam qb0=0
reset
op
alter izq acmag=1
ac dec 40 100k 1g
let zvq = mag(v(vq))
meas ac zqmax max zvq from=1e6 to=1e7
meas ac zq400 find zvq at=400e6
echo "z_vq_ohm = $&zqmax"
echo "z_vq_400_ohm = $&zq400"
alter izq acmag=0
alter izc acmag=1
ac dec 40 100k 1g
let zvc = mag(v(vc))
meas ac zcmax max zvc from=1e6 to=1e7
meas ac zc400 find zvc at=400e6

let ugf_mhz = $worst_ugf / 1e6
echo "lowest margin in loop $worst_loop"
* with no loop crossing unity there is no margin to report, so the figure is left out
if $worst_pm < 1000
  echo "phase_margin_deg = $worst_pm"
else
  echo "no loop crosses unity gain"
end
echo "unity_gain_mhz = $&ugf_mhz"
echo "z_vc_ohm = $&zcmax"
echo "z_vc_400_ohm = $&zc400"

* headroom at 27 c of every device hung from vdd, the least of them at the top f code and both
* ends of the q code: vds beyond vdsat of the two pass devices, the replica feed, the f0 string
* source and the q dac's level pass devices
set devices = ( xcrail.xfp xcrail.xrf xfdac.xsrc xrail.xpass xqdac.xpa xqdac.xpb )
set worst_headroom = 1000
set worst_device = none
option temp=27
alterparam fb5=1
alterparam fb4=1
alterparam fb3=1
alterparam fb2=1
alterparam fb1=1
alterparam fb0=1
foreach code $codes
  * the codes are 0 and 31, so every bit is the code over 31
  alterparam qb4={$code/31}
  alterparam qb3={$code/31}
  alterparam qb2={$code/31}
  alterparam qb1={$code/31}
  alterparam qb0={$code/31}
  reset
  op
  foreach device $devices
    let margin = 1000*(abs(@n.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$device}.nsg13_lv_pmos[vdss]))
    echo "headroom of $device, qcode $code: $&margin mv"
    if margin < $worst_headroom
      set worst_headroom = "$&margin"
      set worst_device = "$device"
    end
  end
end
echo "least headroom at 27 c in $worst_device"
echo "headroom_mv = $worst_headroom"
.endc

.end
