LNA and VGA noise at the LNA pins, maximum gain
.include ../ip/blorx_rx.spice
.include nmr_probe.spice

vdd vdda 0 {vdd}
vpd pd 0 0
vena ena 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* LO HELD STATIC, ONE SWITCH PAIR ON
vlop lop 0 {vdd}
vlon lon 0 0

* The probe is noiseless, so only the receiver's own noise is counted.
vsig sig 0 dc 0 ac 1
xprobe rfp rfn sig nmr_probe
xdut rfp rfn lop lon ifp ifn g1 g0 pd ena vdda 0 blorx_rx

cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k

.control
op

* GAIN FROM THE PINS TO THE VGA OUTPUT
ac lin 1 21meg 21meg
let h21 = mag((v(xdut.vgap)-v(xdut.vgan))/(v(rfp)-v(rfn)))
let lna_vga_gain_db = db(h21)
print h21 lna_vga_gain_db
set gainplot = $curplot

* GAIN FROM THE PINS TO THE VGA OUTPUT, 1 TO 200 MHZ, FOR THE DATASHEET
ac dec 40 1meg 200meg
let gain_db = db(mag((v(xdut.vgap)-v(xdut.vgan))/(v(rfp)-v(rfn))))
wrdata rf_gain.txt gain_db

* PINS TO VGA OUTPUT ACROSS THE NOISE SWEEP
ac lin 51 15meg 65meg
let hsweep = mag((v(xdut.vgap)-v(xdut.vgan))/(v(rfp)-v(rfn)))
set sweepplot = $curplot

* NOISE FROM 15 TO 65 MHZ
* ngspice numbers these plots on from the ac plots, so the spectra are noise3 and noise5.
* The folded bands (19, 21, 59 and 61 MHz) are referred by the 21 MHz gain; the density
* written for the datasheet is referred by the gain at each frequency.
noise v(xdut.vgap,xdut.vgan) vsig lin 51 15meg 65meg
setplot noise3
let on = onoise_spectrum
let en19_nv = on[4]/{$gainplot}.h21*1e9
let en59_nv = on[44]/{$gainplot}.h21*1e9
let en61_nv = on[46]/{$gainplot}.h21*1e9
let en_nv = on[6]/{$gainplot}.h21*1e9
let en_folded_nv = sqrt(on[4]^2 + on[6]^2 + (on[44]^2 + on[46]^2)/9)/{$gainplot}.h21*1e9
print en_nv en19_nv en59_nv en61_nv en_folded_nv
let density_nv = on/{$sweepplot}.hsweep*1e9
wrdata noise_density.txt density_nv

* CONTRIBUTIONS AT 21 MHZ
* Each generator's output density is listed in the log; the post step refers the resistors to the pins.
noise v(xdut.vgap,xdut.vgan) vsig lin 1 21meg 21meg 1
setplot noise5
print all
rusage time
.endc
.end
