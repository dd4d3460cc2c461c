* Start-up with the sequencer acting
* Parameters from the including deck: wsel (0 to 3), vout_start (the pre-biased output) and
* load_ohms.

* integration
* Trapezoidal integration leaves a slowly decaying false current in the kit's MOS charge model,
* so the Gear method is used. The charge tolerance and the device bypass are those of the
* steady-state benches (steady_body.spice gives the reason).
.options method=gear klu xtrtol=7 chgtol=1e-15 bypass=1

* input rail through 50 mohm with 4.7 uF
vsupply vin_source 0 {vin}
rsupply vin_source vin_board 0.05
cbulk vin_board 0 4.7u
vmeasvin vin_board vin_pin 0

* control supply
vddsource vdd_source 0 {vdd}
xvddsupply vdd_source vdd_pin vddsupply

* clock, reference, enable and width select
vclock clock_source 0 pulse(0 {vdd} 5n 1n 1n 24n 50n)
rclock clock_source clk 50
vreference vref_source 0 0.9
rreference vref_source vref 1k
venable enable_source 0 pwl(0 0 210n 0 211n {vdd})
renable enable_source enable 50
vwidth1 width1 0 {wsel >= 2 ? vdd : 0}
vwidth0 width0 0 {(wsel == 1 || wsel == 3) ? vdd : 0}

* sequencer through d_cosim and its bridges
* One threshold for both levels: an input between two thresholds reads as unknown, and Verilog
* counts 0 to x and x to 1 as two rising edges.
abridgein [clk enable supply_ok width1 width0] [clk_d enable_d supply_ok_d width1_d width0_d] logicin
.model logicin adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
asequencer [clk_d enable_d supply_ok_d width1_d width0_d]
+ [bias_en_d drv_en_d ss_release_d pgood_d seg3_d seg2_d seg1_d seg0_d] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
abridgeout [bias_en_d drv_en_d ss_release_d pgood_d seg3_d seg2_d seg1_d seg0_d]
+ [bias_en drv_en ss_release pgood seg_en3 seg_en2 seg_en1 seg_en0] logicout
.model logicout dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* macro, filter and load
xdut vin_pin vdd_pin 0 0 sw vout vref clk bias_en drv_en ss_release seg_en0 seg_en1 seg_en2 seg_en3
+ supply_ok pelbuck
xfilter sw vout outputfilter il0=0
rload vout 0 {load_ohms}

.ic v(vout)={vout_start} v(xfilter.cap)={vout_start} v(vin_board)={vin} v(vin_pin)={vin}
+ v(vin_source)={vin} v(vdd_pin)={vdd}

.control
set num_threads=1
save v(vout) v(enable) v(pgood) v(sw)
tran 1n 10.6u uic

let enable_time = 210.5n
let stop_time = 10.6u
.include startup.control
.endc
