Brolift bias generator start-up

* SUPPLIES
* Copy a: 0.1 us VDDA ramp, copy b: 10 us ramp, copy c: PD release at 1 us on a steady supply, copy d: steady
* supply with the running state as its starting guess, which gives the operating-point current.
Vra sa 0 pwl(0 0 1u 0 1.1u {vdd})
Vrb sb 0 pwl(0 0 1u 0 11u {vdd})
Vrc sc 0 {vdd}
Vrd sd 0 {vdd}
Rsa sa vdda_a 1
Rsb sb vdda_b 1
Rsc sc vdda_c 1
Rsd sd vdda_d 1
Vpdc pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
Rpdc pdsrc pd_c 50
Rpda pd_a 0 50
Rpdb pd_b 0 50
Rpdd pd_d 0 50

* BIAS COPIES
Xa pd_a ia1 ia2 ia3 ia4 ia5 ia6 ia7 vdda_a 0 brolift_bias
Xb pd_b ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdda_b 0 brolift_bias
Xc pd_c ic1 ic2 ic3 ic4 ic5 ic6 ic7 vdda_c 0 brolift_bias
Xd pd_d id1 id2 id3 id4 id5 id6 id7 vdda_d 0 brolift_bias
.nodeset v(xd.vn)=0.7 v(xd.vp)=0.6

* LOADS
* Each output sinks into the diode that an amplifier's IB pin presents; output 1 through an ammeter.
.subckt ibload i vssa
XM i i vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
Vma ia1 la1 0
Vmb ib1 lb1 0
Vmc ic1 lc1 0
Vmd id1 ld1 0
Xla1 la1 0 ibload
Xla2 ia2 0 ibload
Xla3 ia3 0 ibload
Xla4 ia4 0 ibload
Xla5 ia5 0 ibload
Xla6 ia6 0 ibload
Xla7 ia7 0 ibload
Xlb1 lb1 0 ibload
Xlb2 ib2 0 ibload
Xlb3 ib3 0 ibload
Xlb4 ib4 0 ibload
Xlb5 ib5 0 ibload
Xlb6 ib6 0 ibload
Xlb7 ib7 0 ibload
Xlc1 lc1 0 ibload
Xlc2 ic2 0 ibload
Xlc3 ic3 0 ibload
Xlc4 ic4 0 ibload
Xlc5 ic5 0 ibload
Xlc6 ic6 0 ibload
Xlc7 ic7 0 ibload
Xld1 ld1 0 ibload
Xld2 id2 0 ibload
Xld3 id3 0 ibload
Xld4 id4 0 ibload
Xld5 id5 0 ibload
Xld6 id6 0 ibload
Xld7 id7 0 ibload

.control
set num_threads=1
op
let iop = i(vmd)
set iopv = "$&iop"
* Gear integration: the trapezoidal rule rings on the ammeter currents and reads as a late start.
option method=gear
tran 2n 20u
* Start: VDDA reaching the lowest supply (1.615 V, so that a 1.62 V ramp still crosses it), or PD falling.
meas tran ta0 when v(vdda_a)=1.615 rise=1
meas tran tb0 when v(vdda_b)=1.615 rise=1
meas tran tc0 when v(pd_c)=0.9 fall=1
let iop = $iopv
* The last time each current lies outside the 5% band around the operating-point current.
let outa = abs(i(vma)/iop - 1) gt 0.05
let outb = abs(i(vmb)/iop - 1) gt 0.05
let outc = abs(i(vmc)/iop - 1) gt 0.05
let ta = vecmax(time*outa)
let tb = vecmax(time*outb)
let tc = vecmax(time*outc)
meas tran iaend avg i(vma) from=19u to=20u
meas tran ibend avg i(vmb) from=19u to=20u
meas tran icend avg i(vmc) from=19u to=20u
let ok = 1
if abs(iaend/iop - 1) > 0.05
  echo "error: 0.1 us ramp ends outside 5% of the operating-point current"
  let ok = 0
end
if abs(ibend/iop - 1) > 0.05
  echo "error: 10 us ramp ends outside 5% of the operating-point current"
  let ok = 0
end
if abs(icend/iop - 1) > 0.05
  echo "error: PD release ends outside 5% of the operating-point current"
  let ok = 0
end
if iop < 5e-6
  echo "error: operating-point current under 5 uA"
  let ok = 0
end
let sa = (ta - ta0)*1e6
if sa < 0
  let sa = 0
end
let sb = (tb - tb0)*1e6
if sb < 0
  let sb = 0
end
let sc = (tc - tc0)*1e6
if sc < 0
  let sc = 0
end
let iua = iop*1e6
if ok = 1
  echo "start_ramp_fast_us = $&sa"
  echo "start_ramp_slow_us = $&sb"
  echo "start_pd_us = $&sc"
  let worst = sa
  if sb > worst
    let worst = sb
  end
  if sc > worst
    let worst = sc
  end
  echo "start_us = $&worst"
end
echo "iop_ua = $&iua"
.endc
.end
