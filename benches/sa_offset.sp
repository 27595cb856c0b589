* sa_offset.sp  StrongARM input offset of one mismatch sample
* ===========================================================================

* ---------------------------------------------------------------------------
* sense amplifier at the bitline common mode
* ---------------------------------------------------------------------------
.param vin=0
.param vcm={vdd-0.06}
.param vddh=1.3
vsupply vdd  0 {vdd}
vpump   vddh 0 {vddh}
vbl     bl   0 {vcm+vin/2}
vblb    blb  0 {vcm-vin/2}
vsae    sae_s 0 pwl(0 0 2n 0 2.1n {vddh})
rsae    sae_s sae 500
xsa sae bl blb q vddh vdd 0 sense_amp
.ic v(q)=0 v(xsa.qn)={vdd}

cq  q 0 10f
xqp qload q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xqn qload q 0   0   sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.save v(xsa.o1) v(xsa.o2)

* ---------------------------------------------------------------------------
* binary search of the input that balances the decision
* ---------------------------------------------------------------------------
* Each step reruns the same sample, so every decision sees the same mismatch.
* The search bounds live in the const plot, because a new tran plot would hide
* them, and the decision is carried across as a string variable.
.control
let lo = -0.1
let hi = 0.1
let step = 0
while step < 14
  let mid = (lo + hi)/2
  alterparam vin = $&mid
  reset
  tran 10p 6n
  let last = length(time) - 1
  let split = v(xsa.o1)[last] - v(xsa.o2)[last]
  set splitv = "$&split"
  setplot const
  destroy all
  if $splitv < 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = 1000*(lo + hi)/2
echo "offset_mv = $&offset_mv"
.endc
.end
