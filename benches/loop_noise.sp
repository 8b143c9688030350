* loop_noise.sp    input-referred noise current of the loop filter
* ----------------------------------------------------------------------------
* loop_noise.sp    input-referred noise current of the loop filter
* ----------------------------------------------------------------------------

* The noise of a clocked circuit is estimated here from .noise, with the
* clock parked and RST_N low, so the DACs enter only as the resistors that
* stand for their loading in the fixture.

.include ../circuits/seam.spice
.include supplies.spice
.include loop_fixture.spice

* KLU has no .noise, so this deck alone runs on Sparse. Its operating point
* is found with nothing swept before it.
.option sparse

.control
let band = 250e3
let low = 1e3
let floor = 1
let above = 400e3

* ----------------------------------------------------------------------------
* Spectrum of every noise source
* ----------------------------------------------------------------------------

* A summary at every point keeps each source's output density in the noise1
* plot, which is written out whole for the flicker fits from 1 Hz. The sweep
* runs past the band so that the band's top edge lies inside it.
noise v(xdut.xint2.y2p, xdut.xint2.y2n) iin dec 10 $&floor $&above 1
setplot noise1
set filetype = binary
write loop_noise_spectra.raw

* ----------------------------------------------------------------------------
* Input-referred noise current in the signal band
* ----------------------------------------------------------------------------

* Read at Y2, so that integrator 2 is referred through integrator 1's gain.
* The band starts at 1 kHz, below the lowest bin of a 2^14-bit record.
* Note that ngspice stops this band at 224 kHz and integrates each
* input-referred density along the slope of its output density, which falls
* steeply here, so inband_noise_na reads about 12% above the integral of
* inoise_spectrum over the same band. The model takes its noise from the
* spectra above instead.
noise v(xdut.xint2.y2p, xdut.xint2.y2n) iin dec 20 $&low $&band 1
* The band totals, input-referred and output, one line a noise source, are
* in the plot made last. The rppd instances are the OSDI devices named nr1,
* and their share is summed from this list.
echo noise_plot $curplottitle $curplot
let inband_noise_na = inoise_total * 1e9
print inband_noise_na
print all
.endc
.end
