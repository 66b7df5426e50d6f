agrin-tick period jitter, an estimate from .noise at the crossing
* the ramp capacitor of tcap, 36.5 um square of cap_cmim
.csparam cramp=1.998p

vdd vdd 0 {vdd}
veni eni 0 {vdd}
venib enib 0 0

* reference through 10 kOhm and the IP's own filters
vref vref_source 0 dc 0.3 ac 1
rvref vref_source vref 10k
xrvrefa vref vrefa 0 rhigh w=0.5u l=7.3u
xcvrefa vrefa 0 cap_cmim w=36.5u l=36.5u
xrvrefc vrefa vrefc 0 rhigh w=0.5u l=7.3u
xcvrefc vrefc 0 cap_cmim w=51.6u l=51.6u

* current reference at code 28 and the mirror
xamp vdd 0 vrefa sense force iin fg pb enib vtoi_amp
xstring force sense 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 rstring
xstart vdd 0 pb fg eni enib eni nocur startup
xnocurload nocur_load nocur vdd 0 sg13g2_inv_1
xmirror vdd 0 pb outa outb eni enib mirror
rw_iin iin pb 5

* charging current into the ramp's mean level, read as a voltage
vouta outa 0 0.15
voutb outb 0 0.15
hnoise inoise 0 vouta 1
rnoise inoise 0 1meg

* comparator at its crossing, loaded by a latch input
vinp inp 0 dc 0.3 ac 1
xcomp vdd 0 inp vrefc pb enib out comp
xoutload out_load out vdd 0 sg13g2_inv_1

* ramp capacitor held in reset, for its kT/C
iramp vdd ioutr 20u
xreset vdd 0 ioutr rampr 0 vdd tcap

.control
op
let iout = i(vouta)
set iout_a = $&iout

* comparator balance, so that the noise is taken at the crossing
dc vinp 0.28 0.32 0.1m
meas dc vbalance when v(out)=0.6
alter vinp dc = $&vbalance
op

* current noise density at 10 MHz; a single point leaves scalars
noise v(inoise) vref lin 1 10meg 10meg
let psd = onoise_spectrum^2
set current_psd = $&psd

* totals over each band, in the integrated-noise plot
noise v(out) vinp dec 20 1k 100meg
set comp_rms = $&inoise_total
noise v(rampr) vref dec 20 1k 10g
set reset_rms = $&onoise_total
noise v(vrefc) vref dec 20 1k 10g
set vref_rms = $&onoise_total

let thalf = 0.3 * cramp / $iout_a
let ramp_var = $current_psd * thalf / (2 * cramp^2)
let slope = $iout_a / cramp
let crossing_var = (ramp_var + $comp_rms^2 + $reset_rms^2 + $vref_rms^2) / slope^2
let jitter_ps = sqrt(2 * crossing_var) * 1e12
let ramp_noise_uv = sqrt(ramp_var) * 1e6
let comp_noise_uv = $comp_rms * 1e6
let reset_noise_uv = $reset_rms * 1e6
let vref_noise_uv = $vref_rms * 1e6
let slope_mv_per_ns = slope * 1e-6
echo "slope_mv_per_ns = $&slope_mv_per_ns"
echo "ramp_noise_uv = $&ramp_noise_uv"
echo "comp_noise_uv = $&comp_noise_uv"
echo "reset_noise_uv = $&reset_noise_uv"
echo "vref_noise_uv = $&vref_noise_uv"
echo "jitter_ps = $&jitter_ps"
.endc
.end
