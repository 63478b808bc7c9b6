* pistune q rail loop and impedance bench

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

* macro blocks, wired as in pistune
xcore inp inn outp outn vcn vcp vq vdd vss biquad
xfdac fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 vcn vcp vdd vss freq_dac
xqdac qcode4 qcode3 qcode2 qcode1 qcode0 qset vdd vss q_dac
xrail vref qset fbtap fb gtap gate vq ibuf vdd vss q_rail
xbuf outp outn voutp voutn ibuf vdd vss out_buffer

* tian probes: outer loop at the feedback tap, inner loop at the pass gate
vpo fbtap fb dc 0 ac 0
ipo 0 fbtap dc 0 ac 0
vpi gtap gate dc 0 ac 0
ipi 0 gtap dc 0 ac 0

* test current into vq
iz 0 vq dc 0 ac 0

.options method=gear reltol=1e-4

.control
set worst_pm = 1000
set worst_ugf = 0
set codes = ( 0 31 )

foreach code $codes
  if $code = 0
    alterparam qb4=0
    alterparam qb3=0
    alterparam qb2=0
    alterparam qb1=0
    alterparam qb0=0
  else
    alterparam qb4=1
    alterparam qb3=1
    alterparam qb2=1
    alterparam qb1=1
    alterparam qb0=1
  end
  reset
  op

  * outer loop
  alter vpo acmag=1
  ac dec 40 1k 10g
  let va = v(fbtap)
  let ia = vpo#branch
  set pa = $curplot
  alter vpo acmag=0
  alter ipo acmag=1
  ac dec 40 1k 10g
  alter ipo acmag=0
  let vb = v(fbtap)
  let ib = vpo#branch
  let t = -1/(1-1/(2*({$pa}.ia*vb - {$pa}.va*ib) + {$pa}.va + ib))
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  meas ac ugf when tm=1 fall=1
  meas ac phase find tp at=ugf
  let pm = 180 + phase
  echo "outer loop, qcode $code: unity gain $&ugf Hz, phase margin $&pm deg"
  if pm < $worst_pm
    set worst_pm = "$&pm"
    set worst_ugf = "$&ugf"
  end

  * inner loop
  alter vpi acmag=1
  ac dec 40 1k 10g
  let va = v(gtap)
  let ia = vpi#branch
  set pa = $curplot
  alter vpi acmag=0
  alter ipi acmag=1
  ac dec 40 1k 10g
  alter ipi acmag=0
  let vb = v(gtap)
  let ib = vpi#branch
  let t = -1/(1-1/(2*({$pa}.ia*vb - {$pa}.va*ib) + {$pa}.va + ib))
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  meas ac ugf when tm=1 fall=1
  meas ac phase find tp at=ugf
  let pm = 180 + phase
  echo "inner loop, qcode $code: unity gain $&ugf Hz, phase margin $&pm deg"
  if pm < $worst_pm
    set worst_pm = "$&pm"
    set worst_ugf = "$&ugf"
  end
end

* vq impedance at mid code
alterparam qb4=1
alterparam qb3=0
alterparam qb2=0
alterparam qb1=0
alterparam qb0=0
reset
op
alter iz acmag=1
ac dec 40 100k 1g
let zvq = mag(v(vq))
meas ac zmax max zvq from=1e6 to=1e7
meas ac z400 find zvq at=400e6

let ugf_mhz = $worst_ugf / 1e6
echo "phase_margin_deg = $worst_pm"
echo "unity_gain_mhz = $&ugf_mhz"
echo "z_vq_ohm = $&zmax"
echo "z_vq_400_ohm = $&z400"
.endc

.end
