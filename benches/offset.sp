* offset.sp    input-referred offset current with the DACs parked
* ----------------------------------------------------------------------------
* offset.sp    input-referred offset current
* ----------------------------------------------------------------------------

.include ../circuits/seam.spice
.include supplies.spice

vclk    clk0  0     0
xclk    clk   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     0
xrst    rst_n rst0  vdd 0 sg13g2_buf_1

* differential input current, i_d a leg
iin     inn   inp   dc 0

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout seam
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

* full scale at this corner from a lone DAC1 capacitor
vcap    ctop  0     dc 0 ac 1
xcap    ctop  0     cap_cmim w=16.15u l=16.15u

.control
* integrator 1 has over 40 dB of DC gain, so its output crosses zero at minus the offset
dc iin -3u 3u 5n
let y1 = v(xdut.xseam.xint1.y1p) - v(xdut.xseam.xint1.y1n)
meas dc crossing when y1=0
ac lin 1 1meg 1meg
let cdac = mag(i(vcap)) / (2 * pi * 1e6)
let full_scale = cdac * 0.8 / 31.25e-9
let offset_pct = -dc1.crossing / full_scale * 100
print offset_pct
.endc
.end
