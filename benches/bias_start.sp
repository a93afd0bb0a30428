bias_start: bias start-up from supply ramps and from EN
* ==============================================================================
* bias_start.sp    bias start-up time and final reference current
* ==============================================================================

* ------------------------------------------------------------------------------
* Case A, supply ramp of 100 ns, EN with the supply
* ------------------------------------------------------------------------------
VDDA  vdda 0 pwl(0 0 100n {vdd})
VENA  ena_s 0 pwl(0 0 100n {vdd})
RENA  ena_s ena 50
XBA   ena vbna vdda 0 bias
XTA   vdda vbna 0 0 sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u ; preamplifier tail, 7 units

* ------------------------------------------------------------------------------
* Case B, supply ramp of 10 us, EN with the supply
* ------------------------------------------------------------------------------
VDDB  vddb 0 pwl(0 0 10u {vdd})
VENB  enb_s 0 pwl(0 0 10u {vdd})
RENB  enb_s enb 50
XBB   enb vbnb vddb 0 bias
XTB   vddb vbnb 0 0 sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* ------------------------------------------------------------------------------
* Case C, supply up, EN rises at 1 us
* ------------------------------------------------------------------------------
VDDC  vddc 0 {vdd}
VENC  enc_s 0 pwl(0 0 1u 0 1.0001u {vdd})
RENC  enc_s enc 50
XBC   enc vbnc vddc 0 bias
XTC   vddc vbnc 0 0 sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

.save v(vdda) v(vddb) v(vddc) v(enc) @n.xba.xm6.nsg13_lv_nmos[ids] @n.xbb.xm6.nsg13_lv_nmos[ids] @n.xbc.xm6.nsg13_lv_nmos[ids]
.tran 2n 14u

.control
run
let vfull = v(vddc)[0]

* a failed meas keeps its old value, so every result starts at a sentinel
let tra = -1
let trb = -1
let trc = -1
let tsa = -1
let tsb = -1
let tsc = -1
let pka = -1
let pkb = -1
let pkc = -1
let ifa = 0
let ifb = 0
let ifc = 0
let ila = 0
let ilb = 0
let ilc = 0
let ia = @n.xba.xm6.nsg13_lv_nmos[ids]
let ib = @n.xbb.xm6.nsg13_lv_nmos[ids]
let ic = @n.xbc.xm6.nsg13_lv_nmos[ids]

* trigger times, supply at 95% or EN at half supply
meas tran tra when v(vdda)=0.95*vfull rise=1
meas tran trb when v(vddb)=0.95*vfull rise=1
meas tran trc when v(enc)=0.5*vfull rise=1

* final current is taken at the end and must agree with 1 us earlier
meas tran ifa find ia at=14u
meas tran ifb find ib at=14u
meas tran ifc find ic at=14u
meas tran ila find ia at=13u
meas tran ilb find ib at=13u
meas tran ilc find ic at=13u

* last exit from the 5% band
let ea = abs(ia/ifa - 1)
let eb = abs(ib/ifb - 1)
let ec = abs(ic/ifc - 1)
meas tran tsa when ea=0.05 cross=last
meas tran tsb when eb=0.05 cross=last
meas tran tsc when ec=0.05 cross=last

* overshoot above the final value after the trigger, for ringing
meas tran pka max ia from=$&tra to=14u
meas tran pkb max ib from=$&trb to=14u
meas tran pkc max ic from=$&trc to=14u

let ok = 1
if tra < 0 | trb < 0 | trc < 0
  let ok = 0
  echo "bias_start: a trigger measure failed"
end

* A case whose current never started is a measured failure: its start time
* is the whole window after the trigger, a lower bound, and its current the
* one it ends with.
let started = 1
if ifa < 1e-6 | ifb < 1e-6 | ifc < 1e-6
  let started = 0
  echo "bias_start: reference current did not start in every case"
end
if started = 1
  if abs(ila/ifa - 1) > 0.01 | abs(ilb/ifb - 1) > 0.01 | abs(ilc/ifc - 1) > 0.01
    let ok = 0
    echo "bias_start: reference current not settled at the end"
  end
  if tsa < 0 | tsb < 0 | tsc < 0 | pka < 0 | pkb < 0 | pkc < 0
    let ok = 0
    echo "bias_start: a settling measure failed"
  end
end

if ok = 1
  let ta = (14u - tra) * 1e6
  let tb = (14u - trb) * 1e6
  let tc = (14u - trc) * 1e6
  if ifa >= 1e-6
    let ta = (tsa - tra) * 1e6
  end
  if ifb >= 1e-6
    let tb = (tsb - trb) * 1e6
  end
  if ifc >= 1e-6
    let tc = (tsc - trc) * 1e6
  end

  * a current already inside the band when the supply reaches 95% counts as zero
  if ta < 0
    let ta = 0
  end
  if tb < 0
    let tb = 0
  end
  if tc < 0
    let tc = 0
  end
  let t_start_us = ta
  if tb > t_start_us
    let t_start_us = tb
  end
  if tc > t_start_us
    let t_start_us = tc
  end
  let iref_ua = ifa * 1e6
  if ifb * 1e6 < iref_ua
    let iref_ua = ifb * 1e6
  end
  if ifc * 1e6 < iref_ua
    let iref_ua = ifc * 1e6
  end
  echo "t_start_a_us = $&ta"
  echo "t_start_b_us = $&tb"
  echo "t_start_c_us = $&tc"
  if started = 1
    let over_pct = (pka/ifa - 1) * 100
    if (pkb/ifb - 1) * 100 > over_pct
      let over_pct = (pkb/ifb - 1) * 100
    end
    if (pkc/ifc - 1) * 100 > over_pct
      let over_pct = (pkc/ifc - 1) * 100
    end
    echo "overshoot_pct = $&over_pct"
  end
  echo "t_start_us = $&t_start_us"
  echo "iref_ua = $&iref_ua"
end
.endc

.end
