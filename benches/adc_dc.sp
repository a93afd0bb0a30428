* adc_dc: whole converter on transistors, logic co-simulated, held inputs
* ==============================================================================
* adc_dc.sp    held-input conversions, endpoint line and gain error
* ==============================================================================

.include cells/nevo_latch.sp
.include benches/sar_cosim.sp

.param period = {1/fclk}

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------
* The logic has its own supply so that its power can be reported apart.

VDD   vdd        0 {vdd}
VDDL  vddl       0 {vdd}
VREFP vrefp_src  0 {vrefp}
VREFN vrefn_src  0 {vrefn}
RREFP vrefp_src  vrefp 10
RREFN vrefn_src  vrefn 10

* --------------------------------------------------------------------------
* Clock, enable and reset
* --------------------------------------------------------------------------
* EN is high from the operating point on, so the bias starts settled. Reset
* is released in the low half of the first period.

VCLK  clk_src 0 PULSE(0 {vdd} 0 100p 100p {period/2-100p} {period})
RCLK  clk_src clk 50
VEN   en_src  0 {vdd}
REN   en_src  en 50
VRST  rst_src 0 PWL(0 0 {0.75*period} 0 {0.75*period+100p} {vdd})
RRST  rst_src rst_n 50

* --------------------------------------------------------------------------
* Held inputs
* --------------------------------------------------------------------------
* Conversion k samples at 3.5 + 13 k periods after the start. Each new level
* is applied 3 periods after the previous sampling instant, while the switch
* holds. Conversion 0 is discarded; conversions 1 to 8 span +-0.9 of full
* scale.

.param t1 = {6.5*period}
.param step = {13*period}
.param edge = 100p
.param d0 = 0
.param d1 = -0.7200
.param d2 = -0.5137
.param d3 = -0.3071
.param d4 = -0.1013
.param d5 = 0.1029
.param d6 = 0.3087
.param d7 = 0.5143
.param d8 = 0.7200

VINP inp_src 0 PWL(0 {vcm+d0/2}
+ {t1} {vcm+d0/2}          {t1+edge} {vcm+d1/2}
+ {t1+step} {vcm+d1/2}     {t1+step+edge} {vcm+d2/2}
+ {t1+2*step} {vcm+d2/2}   {t1+2*step+edge} {vcm+d3/2}
+ {t1+3*step} {vcm+d3/2}   {t1+3*step+edge} {vcm+d4/2}
+ {t1+4*step} {vcm+d4/2}   {t1+4*step+edge} {vcm+d5/2}
+ {t1+5*step} {vcm+d5/2}   {t1+5*step+edge} {vcm+d6/2}
+ {t1+6*step} {vcm+d6/2}   {t1+6*step+edge} {vcm+d7/2}
+ {t1+7*step} {vcm+d7/2}   {t1+7*step+edge} {vcm+d8/2})
VINN inn_src 0 PWL(0 {vcm-d0/2}
+ {t1} {vcm-d0/2}          {t1+edge} {vcm-d1/2}
+ {t1+step} {vcm-d1/2}     {t1+step+edge} {vcm-d2/2}
+ {t1+2*step} {vcm-d2/2}   {t1+2*step+edge} {vcm-d3/2}
+ {t1+3*step} {vcm-d3/2}   {t1+3*step+edge} {vcm-d4/2}
+ {t1+4*step} {vcm-d4/2}   {t1+4*step+edge} {vcm-d5/2}
+ {t1+5*step} {vcm-d5/2}   {t1+5*step+edge} {vcm-d6/2}
+ {t1+6*step} {vcm-d6/2}   {t1+6*step+edge} {vcm-d7/2}
+ {t1+7*step} {vcm-d7/2}   {t1+7*step+edge} {vcm-d8/2})
RINP  inp_src inp 50
RINN  inn_src inn 50

* --------------------------------------------------------------------------
* Converter and logic
* --------------------------------------------------------------------------

XADC inp inn vrefp vrefn en sample sample_b clkc
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ comp_p comp_n vdd 0 nevo_latch

XSAR clk rst_n en comp_p comp_n sample sample_b clkc
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done ready
+ vddl 0 sar_cosim

* --------------------------------------------------------------------------
* Run
* --------------------------------------------------------------------------
* The top plates float while SAMPLE is low and the SR latch has two states,
* so both get a start state. Without it the operating point fails at ss_cold.

.ic v(xadc.topp)={vcm} v(xadc.topn)={vcm} v(comp_p)=0 v(comp_n)={vdd}

* Nine conversions: the first after reset is discarded by the post script.
* The step is bounded at 200 ps rather than at the print step, which ngspice
* would otherwise take as the largest step. At 250 ps the run stopped at
* ff_hot with "timestep too small" (doc/notes/adc_dc_step_ff_hot.md). xtrtol
* keeps the truncation tolerance at its default of 7, which ngspice otherwise
* lowers to 1 for the co-simulation's XSPICE devices (doc/notes/adc_dc_trtol.md).

.tran 100p {2*period+9*step+period} 0 200p

.control
set xtrtol=7
save v(sample) v(done) v(inp_src) v(inn_src)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ @n.xadc.xbias.xm6.nsg13_lv_nmos[ids]
run

* bias reference at the start, reset still asserted, against the end of the run
let ibias = @n.xadc.xbias.xm6.nsg13_lv_nmos[ids]
let last = length(ibias) - 1
let bias_ua = ibias[0] * 1e6
let bias_settle_pct = 100 * abs(ibias[0] - ibias[last]) / ibias[last]
echo "bias_ua = $&bias_ua"
echo "bias_settle_pct = $&bias_settle_pct"

let vdiff = v(inp_src) - v(inn_src)
set wr_vecnames
set wr_singlescale
wrdata adc_dc.dat v(sample) v(done) vdiff v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end
