* Bench fixture around the whole modulator
* Parameters set by each deck: vin_dc, vin_amp, fin (differential input),
* ibias (bench bias current) and tpd (power-down release).

* SUPPLIES AND REFERENCES
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vss vss 0 0
vrefp vrefp_s 0 {vdd/2+0.5}
rrefp vrefp_s vrefp 100
vrefn vrefn_s 0 {vdd/2-0.5}
rrefn vrefn_s vrefn 100
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 100
ibias 0 ibias {ibias}
ribias ibias 0 10meg

* INPUT
vinp inp_s 0 sin({vdd/2+vin_dc/2} {vin_amp/2} {fin})
rinp inp_s inp 1k
vinn inn_s 0 sin({vdd/2-vin_dc/2} {-vin_amp/2} {fin})
rinn inn_s inn 1k

* CLOCK AND POWER-DOWN
.param tclk=976.5625n
vclk clk_s 0 pulse(0 {vdd} 200n 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vpd pd_s 0 pulse({vdd} 0 {tpd} 1n 1n 1 2)
rpd pd_s pd 50

* DEVICE UNDER TEST
xdut vdd vss inp inn vrefp vrefn vcm ibias clk pd dout valid tabis
cdout dout 0 20f
cvalid valid 0 20f
