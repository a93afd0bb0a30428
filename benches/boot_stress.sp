boot_stress: largest terminal voltages of the bootstrap devices
* ==============================================================================
* boot_stress.sp    terminal-voltage stress of the bootstrapped switch
* ==============================================================================

.param tclk  = {1/fclk}
.param tconv = {13*tclk}
.param tmid  = {7*tclk}
.param t0    = 1n

* ------------------------------------------------------------------------------
* Supply and clocks, SAMPLE high for two periods of thirteen
* ------------------------------------------------------------------------------
VDD   vdd  0  {vdd}
VS    ss   0  pulse(0 {vdd} {t0} 100p 100p {2*tclk-100p} {tconv})
VSB   sbs  0  pulse({vdd} 0 {t0} 100p 100p {2*tclk-100p} {tconv})
RS    ss   sample   50
RSB   sbs  sample_b 50

* ------------------------------------------------------------------------------
* Input, 1.05 V onto a top plate at 0 V, then 0.25 and 1.05 V in turn
* ------------------------------------------------------------------------------
* Each new value arrives in the middle of the hold time, so every turn-on
* starts 0.8 V away from the held sample.
VIN   ins  0  pwl(0 {vrefp}
+               {t0+tmid}         {vrefp} {t0+tmid+100p}         {vrefn}
+               {t0+tconv+tmid}   {vrefn} {t0+tconv+tmid+100p}   {vrefp}
+               {t0+2*tconv+tmid} {vrefp} {t0+2*tconv+tmid+100p} {vrefn})
RIN   ins  vin  50

* ------------------------------------------------------------------------------
* Switch onto the array capacitance, 2.15 pF
* ------------------------------------------------------------------------------
XB    vin  top  sample sample_b vdd 0 bootstrap
XCT   top  0    cap_cmim w=37.8u l=37.8u
.ic v(top)=0

.save v(sample) v(sample_b) v(top) v(vdd) v(vin) v(xb.bot) v(xb.ctop) v(xb.dly) v(xb.gate) v(xb.gin) v(xb.pg) v(xb.pgi) v(xb.sd) v(xb.sdb) v(xb.sk) v(xb.xg) v(xb.xi)
.tran 5p {t0+4*tconv}

.control
run

* ------------------------------------------------------------------------------
* Devices of cells/bootstrap.sp
* ------------------------------------------------------------------------------
* One row a device: drain, gate, source, bulk, and 1 where gate-bulk counts only
* while the channel is off. A row must follow the cell when a device is added or
* rewired. Inner nodes are xb.NAME, and vss is the ground (not gnd, which
* ngspice takes for node 0 and then finds no vector of that name).
let vss = 0 * v(vdd)
set table = ( )
*                          drain   gate      source  bulk    off only
set table = ( $table XMS   vin     xb.gate   top     vss     1 )
set table = ( $table XMCH  vdd     xb.gin    xb.ctop xb.ctop 0 )
set table = ( $table XMCB  xb.bot  sample_b  vss     vss     0 )
set table = ( $table XMCB2 xb.bot  xb.sdb    vss     vss     0 )
set table = ( $table XMIN  vin     xb.gin    xb.bot  xb.bot  0 )
set table = ( $table XMTG  xb.gate xb.pg     xb.ctop xb.ctop 0 )
set table = ( $table XMTI  xb.gin  xb.pgi    xb.ctop xb.ctop 0 )
set table = ( $table XMPG  xb.pg   xb.gate   xb.ctop xb.ctop 0 )
set table = ( $table XMKG  xb.pg   sample    xb.bot  xb.bot  0 )
set table = ( $table XMHG  xb.pg   xb.gate   xb.bot  xb.bot  0 )
set table = ( $table XMPI  xb.pgi  xb.gin    xb.ctop xb.ctop 0 )
set table = ( $table XMKI  xb.pgi  xb.sk     xb.bot  xb.bot  0 )
set table = ( $table XMHI  xb.pgi  xb.gin    xb.bot  xb.bot  0 )
set table = ( $table XMCG  xb.gate vdd       xb.xg   vss     0 )
set table = ( $table XMOG  xb.xg   sample_b  vss     vss     0 )
set table = ( $table XMCI  xb.gin  vdd       xb.xi   vss     0 )
set table = ( $table XMOI  xb.xi   sample_b  vss     vss     0 )
set table = ( $table XMDI  xb.xi   xb.dly    vss     vss     0 )
set table = ( $table XMD1P xb.dly  sample    vdd     vdd     0 )
set table = ( $table XMD1N xb.dly  sample    vss     vss     0 )
set table = ( $table XMD2P xb.sd   xb.dly    vdd     vdd     0 )
set table = ( $table XMD2N xb.sd   xb.dly    vss     vss     0 )
set table = ( $table XMD3P xb.sdb  xb.sd     vdd     vdd     0 )
set table = ( $table XMD3N xb.sdb  xb.sd     vss     vss     0 )
set table = ( $table XMD4P xb.sk   xb.sdb    vdd     vdd     0 )
set table = ( $table XMD4N xb.sk   xb.sdb    vss     vss     0 )

* ------------------------------------------------------------------------------
* Largest terminal voltage
* ------------------------------------------------------------------------------
* The gate counts as off while it is less than 0.4 V above the lower of drain
* and source, near the main switch's threshold with its body effect.
let vmax_v = 0
set worst = none
let words = $#table
let k = 1
while k le words
  set device = $table[$&k]
  let k = k + 1
  set drain = $table[$&k]
  let k = k + 1
  set gate = $table[$&k]
  let k = k + 1
  set source = $table[$&k]
  let k = k + 1
  set bulk = $table[$&k]
  let k = k + 1
  let off_only = $table[$&k]
  let k = k + 1

  let vg = v($gate)
  let vd = v($drain)
  let vs = v($source)
  let lower = (vd + vs - abs(vd - vs)) / 2
  let off = (vg - lower) lt 0.4
  let counted = off_only * off + (1 - off_only)

  let x = vecmax(abs(vg - vs))
  let y = vecmax(abs(vg - vd))
  if y gt x
    let x = y
  end
  let y = vecmax(abs(vd - vs))
  if y gt x
    let x = y
  end
  let y = vecmax(abs(vg - v($bulk)) * counted)
  if y gt x
    let x = y
  end
  if x gt vmax_v
    let vmax_v = x
    set worst = $device
  end
end

if vmax_v gt 0
  echo "boot_stress: largest on $worst"
  echo "vmax_v = $&vmax_v"
else
  echo "boot_stress: no waveform"
end
.endc

.end
