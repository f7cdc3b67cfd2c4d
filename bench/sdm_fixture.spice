* Modulator test fixture

* supplies ramped in 50 ns with reset high, as at power-up
VDDA vdda 0 pwl(0 0 50n {vdd})
VDDD vddd 0 pwl(0 0 50n {vdd})

* input and reset sources, given by the bench, through 1 kOhm
RIP vinp_source vinp 1k
RIN vinn_source vinn 1k
RRST rst_source rst 1k

* reference: 10 ohm and 100 nF per pin
VRP vrefp_source 0 0.8
VRN vrefn_source 0 0.4
RRP vrefp_source vrefp 10
RRN vrefn_source vrefn 10
CRP vrefp 0 100n
CRN vrefn 0 100n

* bias current from its own supply
IBIAS 0 ibias 5u

* Clock and DWA enable through 1 kOhm with 0.5 ns edges
VCLK clk_source 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
VEN dwa_en_source 0 {vdd}
RCLK clk_source clk 1k
REN dwa_en_source dwa_en 1k

XDUT vinp vinn vrefp vrefn ibias clk rst dwa_en dout0 dout1 dout2 vdda vddd 0 sdm

* output loads
CD0 dout0 0 10f
CD1 dout1 0 10f
CD2 dout2 0 10f

* output code
BCODE code 0 v=(4*v(dout2)+2*v(dout1)+v(dout0))/{vdd}
