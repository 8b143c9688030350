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

xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout chop seam
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1

* full scale at this corner from a lone DAC1 capacitor
vcap    ctop  0     dc 0 ac 1
xcap    ctop  0     cap_cmim w=16.15u l=16.15u

.control
* integrator 1 has over 40 dB of DC gain, so its output crosses zero at minus the offset
dc iin -3u 3u 5n
let y1 = v(xdut.xseam.xint1.y1p) - v(xdut.xseam.xint1.y1n)
let x1 = v(inp) - v(inn)
meas dc crossing when y1=0
meas dc dvx find x1 when y1=0
set crossing = "$&crossing"
set dvx = "$&dvx"
ac lin 1 1meg 1meg
let cdac = mag(i(vcap)) / (2 * pi * 1e6)
let full_scale = cdac * 0.8 / 31.25e-9

* Every DAC1 pulse ends with its plates at X1P - X1N = dvx, so each period
* moves -C dvx into X1P and +C dvx into X1N, an i_d of -C dvx / T.
let dac_offset_pct = -cdac * $dvx / 31.25e-9 / full_scale * 100
let dvx_mv = $dvx * 1e3
let parked_offset_pct = -$crossing / full_scale * 100
let offset_pct = parked_offset_pct + dac_offset_pct
print dvx_mv dac_offset_pct parked_offset_pct offset_pct
.endc
.end
