* power.sp    supply and reference power at zero input
* ----------------------------------------------------------------------------
* power.sp    power over 48 clock periods
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice
.include supplies.spice

* the testbench's own cells run from vbench, so vdd carries the IP alone
vbench  vbench 0    {vdd}
vclk    clk0  0     pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclk    clk   clk0  vbench 0 sg13g2_buf_4
* RST_N rises in the high phase, clear of the CLK edge that releases the DACs
vrst    rst0  0     pwl(0 0 {1.25*period} 0 {1.25*period+100p} {vdd})
xrst    rst_n rst0  vbench 0 sg13g2_buf_1

iin     inn   inp   dc 0

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout chop seam
xload   dq    dqn   clk dout rst_n vbench 0 sg13g2_dfrbp_1

.control
tran 0.5n 1562.5n
let supply_w = -i(vdd) * v(vdd)
let refp_w = -i(vrefp) * v(refp0)
let refn_w = -i(vrefn) * v(refn0)
meas tran supply avg supply_w from=62.5n to=1562.5n
meas tran refp avg refp_w from=62.5n to=1562.5n
meas tran refn avg refn_w from=62.5n to=1562.5n
let power_mw = (supply + refp + refn) * 1e3
let supply_ua = supply / v(vdd)[0] * 1e6
print power_mw supply_ua
.endc
.end
