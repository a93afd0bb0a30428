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

* every device of cells/bootstrap.sp, with its own terminals. This list must
* follow the cell when a device is added or rewired.
let vmax_v = 0
let worst = 0

* xms
* gate-bulk counts only while the channel is off
let lo = (v(vin) + v(top) - abs(v(vin) - v(top))) / 2
let off = (v(xb.gate) - lo) lt 0.4
let x = vecmax(abs(v(xb.gate) - v(top)))
let y = vecmax(abs(v(xb.gate) - v(vin)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(vin) - v(top)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gate) - 0) * off)
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 1
end

* xmch
let x = vecmax(abs(v(xb.gin) - v(xb.ctop)))
let y = vecmax(abs(v(xb.gin) - v(vdd)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(vdd) - v(xb.ctop)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gin) - v(xb.ctop)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 2
end

* xmcb
let x = vecmax(abs(v(sample_b) - 0))
let y = vecmax(abs(v(sample_b) - v(xb.bot)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.bot) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(sample_b) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 3
end

* xmcb2
let x = vecmax(abs(v(xb.sdb) - 0))
let y = vecmax(abs(v(xb.sdb) - v(xb.bot)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.bot) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sdb) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 4
end

* xmin
let x = vecmax(abs(v(xb.gin) - v(xb.bot)))
let y = vecmax(abs(v(xb.gin) - v(vin)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(vin) - v(xb.bot)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gin) - v(xb.bot)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 5
end

* xmtg
let x = vecmax(abs(v(xb.pg) - v(xb.ctop)))
let y = vecmax(abs(v(xb.pg) - v(xb.gate)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gate) - v(xb.ctop)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pg) - v(xb.ctop)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 6
end

* xmti
let x = vecmax(abs(v(xb.pgi) - v(xb.ctop)))
let y = vecmax(abs(v(xb.pgi) - v(xb.gin)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gin) - v(xb.ctop)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pgi) - v(xb.ctop)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 7
end

* xmpg
let x = vecmax(abs(v(xb.gate) - v(xb.ctop)))
let y = vecmax(abs(v(xb.gate) - v(xb.pg)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pg) - v(xb.ctop)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gate) - v(xb.ctop)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 8
end

* xmkg
let x = vecmax(abs(v(sample) - v(xb.bot)))
let y = vecmax(abs(v(sample) - v(xb.pg)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pg) - v(xb.bot)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(sample) - v(xb.bot)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 9
end

* xmhg
let x = vecmax(abs(v(xb.gate) - v(xb.bot)))
let y = vecmax(abs(v(xb.gate) - v(xb.pg)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pg) - v(xb.bot)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gate) - v(xb.bot)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 10
end

* xmpi
let x = vecmax(abs(v(xb.gin) - v(xb.ctop)))
let y = vecmax(abs(v(xb.gin) - v(xb.pgi)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pgi) - v(xb.ctop)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gin) - v(xb.ctop)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 11
end

* xmki
let x = vecmax(abs(v(xb.sk) - v(xb.bot)))
let y = vecmax(abs(v(xb.sk) - v(xb.pgi)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pgi) - v(xb.bot)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sk) - v(xb.bot)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 12
end

* xmhi
let x = vecmax(abs(v(xb.gin) - v(xb.bot)))
let y = vecmax(abs(v(xb.gin) - v(xb.pgi)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.pgi) - v(xb.bot)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gin) - v(xb.bot)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 13
end

* xmcg
let x = vecmax(abs(v(vdd) - v(xb.xg)))
let y = vecmax(abs(v(vdd) - v(xb.gate)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gate) - v(xb.xg)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(vdd) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 14
end

* xmog
let x = vecmax(abs(v(sample_b) - 0))
let y = vecmax(abs(v(sample_b) - v(xb.xg)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.xg) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(sample_b) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 15
end

* xmci
let x = vecmax(abs(v(vdd) - v(xb.xi)))
let y = vecmax(abs(v(vdd) - v(xb.gin)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.gin) - v(xb.xi)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(vdd) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 16
end

* xmoi
let x = vecmax(abs(v(sample_b) - 0))
let y = vecmax(abs(v(sample_b) - v(xb.xi)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.xi) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(sample_b) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 17
end

* xmdi
let x = vecmax(abs(v(xb.dly) - 0))
let y = vecmax(abs(v(xb.dly) - v(xb.xi)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.xi) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.dly) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 18
end

* xmd1p
let x = vecmax(abs(v(sample) - v(vdd)))
let y = vecmax(abs(v(sample) - v(xb.dly)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.dly) - v(vdd)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(sample) - v(vdd)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 19
end

* xmd1n
let x = vecmax(abs(v(sample) - 0))
let y = vecmax(abs(v(sample) - v(xb.dly)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.dly) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(sample) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 20
end

* xmd2p
let x = vecmax(abs(v(xb.dly) - v(vdd)))
let y = vecmax(abs(v(xb.dly) - v(xb.sd)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sd) - v(vdd)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.dly) - v(vdd)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 21
end

* xmd2n
let x = vecmax(abs(v(xb.dly) - 0))
let y = vecmax(abs(v(xb.dly) - v(xb.sd)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sd) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.dly) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 22
end

* xmd3p
let x = vecmax(abs(v(xb.sd) - v(vdd)))
let y = vecmax(abs(v(xb.sd) - v(xb.sdb)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sdb) - v(vdd)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sd) - v(vdd)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 23
end

* xmd3n
let x = vecmax(abs(v(xb.sd) - 0))
let y = vecmax(abs(v(xb.sd) - v(xb.sdb)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sdb) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sd) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 24
end

* xmd4p
let x = vecmax(abs(v(xb.sdb) - v(vdd)))
let y = vecmax(abs(v(xb.sdb) - v(xb.sk)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sk) - v(vdd)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sdb) - v(vdd)))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 25
end

* xmd4n
let x = vecmax(abs(v(xb.sdb) - 0))
let y = vecmax(abs(v(xb.sdb) - v(xb.sk)))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sk) - 0))
if y gt x
  let x = y
end
let y = vecmax(abs(v(xb.sdb) - 0))
if y gt x
  let x = y
end
if x gt vmax_v
  let vmax_v = x
  let worst = 26
end

if vmax_v gt 0
if worst = 1
  echo "boot_stress: largest on XMS"
end
if worst = 2
  echo "boot_stress: largest on XMCH"
end
if worst = 3
  echo "boot_stress: largest on XMCB"
end
if worst = 4
  echo "boot_stress: largest on XMCB2"
end
if worst = 5
  echo "boot_stress: largest on XMIN"
end
if worst = 6
  echo "boot_stress: largest on XMTG"
end
if worst = 7
  echo "boot_stress: largest on XMTI"
end
if worst = 8
  echo "boot_stress: largest on XMPG"
end
if worst = 9
  echo "boot_stress: largest on XMKG"
end
if worst = 10
  echo "boot_stress: largest on XMHG"
end
if worst = 11
  echo "boot_stress: largest on XMPI"
end
if worst = 12
  echo "boot_stress: largest on XMKI"
end
if worst = 13
  echo "boot_stress: largest on XMHI"
end
if worst = 14
  echo "boot_stress: largest on XMCG"
end
if worst = 15
  echo "boot_stress: largest on XMOG"
end
if worst = 16
  echo "boot_stress: largest on XMCI"
end
if worst = 17
  echo "boot_stress: largest on XMOI"
end
if worst = 18
  echo "boot_stress: largest on XMDI"
end
if worst = 19
  echo "boot_stress: largest on XMD1P"
end
if worst = 20
  echo "boot_stress: largest on XMD1N"
end
if worst = 21
  echo "boot_stress: largest on XMD2P"
end
if worst = 22
  echo "boot_stress: largest on XMD2N"
end
if worst = 23
  echo "boot_stress: largest on XMD3P"
end
if worst = 24
  echo "boot_stress: largest on XMD3N"
end
if worst = 25
  echo "boot_stress: largest on XMD4P"
end
if worst = 26
  echo "boot_stress: largest on XMD4N"
end
  echo "vmax_v = $&vmax_v"
else
  echo "boot_stress: no waveform"
end
.endc

.end
