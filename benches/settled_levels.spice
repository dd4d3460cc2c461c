* Settled levels, first guess from the earlier fitted levels
.param settled_ss={vref_value*200/401}
.param settled_vc={vdd/12+(vdd < 1.8 ? 0.84+0.117*(1.8-vdd) : 0.84-0.089*(vdd-1.8))*(settled_ss+0.04)}
.param settled_trim={vdd < 1.8 ? 0.63-1.78*(1.8-vdd) : 0.63+1.29*(vdd-1.8)}
.param settled_trim_integral={settled_trim}
.param settled_first={vdd < 1.8 ? 1.12-0.92*(1.8-vdd) : 1.12+1.59*(vdd-1.8)}
.param settled_tail={vdd < 1.8 ? settled_ss+0.65-0.33*(1.8-vdd) : settled_ss+0.65-0.67*(vdd-1.8)}
.param settled_base={vin*(0.047-0.038*(vdd-1.8))}
.param settled_ramp={settled_base+vin*(0.16+0.1*(vdd-1.8))}
.param settled_sample={settled_base+0.725*(settled_ramp-settled_base)}
.param settled_peak={settled_base+vin*(0.14+0.078*(vdd-1.8))}
.param settled_target={settled_base+vin*(0.21+0.11*(vdd-1.8))}
.param settled_vout={4*settled_ss}
.param settled_cap={4*settled_ss}
.param settled_fb={settled_ss}
.param settled_mid2={settled_ss}
.param settled_mid3={settled_ss}
.param settled_il={il0-0.5*(vin-4*settled_ss)*4*settled_ss/vin/(470n*20e6)+4*settled_ss*15.6n/470n}
