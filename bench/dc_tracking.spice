* DC tracking of the whole modulator

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/sdm.spice

.param vdd=1.2 vin=0
.param tclk=3.90625u
.param tstart={20*tclk+tclk/4} tstop={116*tclk+tclk/4}

* DC input and reset for four clocks
VIP vinp_source 0 {0.6+vin/2}
VIN vinn_source 0 {0.6-vin/2}
VRST rst_source 0 pwl(0 {vdd} {4*tclk} {vdd} {4*tclk+0.5n} 0)
.include sdm_fixture.spice

* code square and reference span for the averages
BCODE2 code2 0 v=v(code)*v(code)
BSPAN span 0 v=v(vrefp)-v(vrefn)

.save v(vdda) v(code) v(code2) v(span) i(VDDA) i(VDDD) v(clk)
+ v(xdut.selp0) v(xdut.selp1) v(xdut.selp2) v(xdut.selp3) v(xdut.selp4) v(xdut.selp5) v(xdut.selp6)
+ v(xdut.seln0) v(xdut.seln1) v(xdut.seln2) v(xdut.seln3) v(xdut.seln4) v(xdut.seln5) v(xdut.seln6)
.tran 20n {tstop} 0 100n uic

* mean code over 96 clocks after 4 reset and 16 settling clocks
.meas tran mean_code avg v(code) from={tstart} to={tstop}
.meas tran mean_square avg v(code2) from={tstart} to={tstop}
.meas tran code_rms param='sqrt(max(mean_square-mean_code*mean_code, 0))'
.meas tran err_lsb param='mean_code-3.5-vin*7/0.8'
.meas tran span_v avg v(span) from={tstart} to={tstop}

* supply power, reference and bias current excluded
.meas tran vdda_current avg i(VDDA) from={tstart} to={tstop}
.meas tran vddd_current avg i(VDDD) from={tstart} to={tstop}
.meas tran power_uw param='-(vdda_current+vddd_current)*vdd*1e6'

.control
run

.include dwa_order.spice

* stop here, because batch mode would otherwise run the netlist's transient again
quit
.endc

.end
