LNA block for the model: gain, noise, input coupling and output limit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param enon=0 tone=0

* SUPPLY AND CONTROLS
vdd vdda 0 {vdd}
vpd pd 0 0
vena ena 0 {enon*vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* BIAS CELL
* IB_MIX is sunk at VSSA, where its mirror stays in saturation.
xbias vdda 0 pd iblna ibvga ibmix blorx_bias
vmix ibmix 0 0

* SOURCE, 200 OHM DIFFERENTIAL
* The legs are noiseless, so the noise run gives the amplifier alone.
vsig sig 0 dc 0 ac 1 sin(0 {tone} 21meg)
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp sp_c 100 noisy=0
rsn sn sn_c 100 noisy=0
csp sp_c rfp 10n
csn sn_c rfn 10n

* DUT
xdut rfp rfn lnap lnan lnacm lnacm ena pd iblna vdda 0 blorx_lna

* LOAD: THE VGA WITH ITS ISOLATION SWITCHES
* The VGA outputs carry the mixer estimate of the VGA block bench.
xvga lnap lnan vgagp vgagn vgacm vgap vgan vgaocm g1 g0 pd ibvga vdda 0 blorx_vga
xisov vgagp vgagn vgacm ena 0 blorx_iso
xisom vgap vgan vgaocm ena 0 blorx_iso
clp vgap 0 0.6p
cln vgan 0 0.6p

* WIRE LOADS OF THE TOP LEVEL
cw1 rfp 0 100f
cw2 rfn 0 100f
cw3 lnap 0 40f
cw4 lnan 0 40f
cw5 vgap 0 40f
cw6 vgan 0 40f
cw9 ena 0 60f
cw10 pd 0 60f
cw11 iblna 0 30f
cw12 ibvga 0 30f

.options method=gear reltol=1e-4
.control
op

* GAIN AT 21 MHZ
ac lin 1 21meg 21meg
let lna_gain = mag((v(lnap)-v(lnan))/(v(rfp)-v(rfn)))
print lna_gain
set gainplot = $curplot

* NOISE AT 21 MHZ, REFERRED TO THE PINS
noise v(lnap,lnan) vsig lin 1 21meg 21meg
setplot noise1
let lna_noise = onoise_spectrum/{$gainplot}.lna_gain
print lna_noise

* INPUT COUPLING
* The corner is where the gain has fallen to 0.707 of its 21 MHz value.
ac dec 20 100 100meg
let lna_response = mag((v(lnap)-v(lnan))/(v(rfp)-v(rfn)))/{$gainplot}.lna_gain
meas ac lna_corner when lna_response=0.7071 rise=1

* INPUT COUPLING, ENA HIGH
* The precharge switches hold each gate at its bias, which moves the corner up.
alterparam enon=1
reset
op
ac lin 1 21meg 21meg
let lna_gain_ena = mag((v(lnap)-v(lnan))/(v(rfp)-v(rfn)))
set enaplot = $curplot
ac dec 20 100 100meg
let lna_response_ena = mag((v(lnap)-v(lnan))/(v(rfp)-v(rfn)))/{$enaplot}.lna_gain_ena
meas ac lna_corner_ena when lna_response_ena=0.7071 rise=1
print lna_gain_ena

* OUTPUT LIMIT
* A tone about 1 dB into compression, read as a one-cycle DFT over the last microsecond.
alterparam enon=0
alterparam tone=60m
reset
save v(rfp) v(rfn) v(lnap) v(lnan)
tran 1n 1.2u 0 1n
let w21 = 2*pi*21e6
let vin = v(rfp)-v(rfn)
let vout = v(lnap)-v(lnan)
let in_s = vin*sin(w21*time)
let in_c = vin*cos(w21*time)
let out_s = vout*sin(w21*time)
let out_c = vout*cos(w21*time)
meas tran is_in integ in_s from=0.2u to=1.2u
meas tran ic_in integ in_c from=0.2u to=1.2u
meas tran is_out integ out_s from=0.2u to=1.2u
meas tran ic_out integ out_c from=0.2u to=1.2u
let lna_drive = 2/1u*sqrt(is_in^2 + ic_in^2)
let lna_output = 2/1u*sqrt(is_out^2 + ic_out^2)
print lna_drive lna_output
rusage time
.endc
.end
