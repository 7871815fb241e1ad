Mixer block for the model: conversion gain, IF pole, coupling and output limit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param enon=0 tone=0

* SUPPLY AND CONTROLS
vdd vdda 0 {vdd}
vpd pd 0 0
vena ena 0 {enon*vdd}

* BIAS CELL
* IB_LNA is sunk at VSSA, where its mirror stays in saturation.
xbias vdda 0 pd iblna ibvga ibmix blorx_bias
vlnaib iblna 0 0

* SOURCE: THE VGA AT CODE 11
* The mixer input kicks back at the LO rate, and its conversion gain depends on the impedance that
* drives it, so it is fed by the VGA itself. The VGA takes the LNA output model of its own block bench.
vsig sig 0 dc 0 ac 1 sin(0 {tone} 21meg)
vcm cm 0 0.6
esp srcp cm sig 0 0.5
esn cm srcn sig 0 0.5
rsp srcp vgainp 1.5k noisy=0
rsn srcn vgainn 1.5k noisy=0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
xvga vgainp vgainn vgagp vgagn vgacm inp inn vgaocm g1 g0 pd ibvga vdda 0 blorx_vga
xisov vgagp vgagn vgacm ena 0 blorx_iso

* LO, 20 MHZ SQUARE FROM 50 OHM
* At t = 0 LON is high and LOP low, so the operating point and .ac see one switch pair on.
vlop lops 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vlon lons 0 pulse({vdd} 0 0 1n 1n 24n 50n)
rlop lops lop 50
rlon lons lon 50

* DUT, ISOLATION SWITCHES AND IF LOAD
xdut inp inn lop lon ifp ifn mixcm mixcm pd ena ibmix vdda 0 blorx_mixer
xisom inp inn vgaocm ena 0 blorx_iso
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k

* WIRE LOADS OF THE TOP LEVEL
cw3 vgainp 0 40f
cw4 vgainn 0 40f
cw5 inp 0 40f
cw6 inn 0 40f
cw7 ifp 0 80f
cw8 ifn 0 80f
cw9 ena 0 60f
cw10 pd 0 60f
cw12 ibvga 0 30f
cw13 ibmix 0 30f
cw14 lop 0 40f
cw15 lon 0 40f

.options method=gear reltol=1e-4
.control
op

* LEVELS AT 21 MHZ
* The source is set for 1.6 mV at the mixer input, the level of the standard tone at maximum gain,
* and for 30 mV, near the mixer's 1 dB compression, to fit its output limit there, whatever the VGA gain.
ac lin 1 21meg 21meg
let through = mag((v(inp)-v(inn))/v(sig))
let gate21 = mag((v(xdut.gp)-v(xdut.gn))/(v(inp)-v(inn)))
let tone_small = 1.6m/through
let tone_large = 30m/through
set tone_small = "$&tone_small"
set tone_large = "$&tone_large"
set levelplot = $curplot

* IF POLE
* From the transconductor gates to the IF, so the input coupling is left out.
ac dec 20 10k 1g
let if_response = mag((v(ifp)-v(ifn))/(v(xdut.gp)-v(xdut.gn)))
let if_response = if_response/if_response[0]
meas ac if_pole when if_response=0.7071 fall=1

* INPUT COUPLING
let mixer_response = mag((v(xdut.gp)-v(xdut.gn))/(v(inp)-v(inn)))/{$levelplot}.gate21
meas ac mixer_corner when mixer_response=0.7071 rise=1

* CONVERSION GAIN
alterparam tone=$tone_small
reset
save v(inp) v(inn) v(ifp) v(ifn)
tran 0.5n 1.5u 0 0.5n
let w21 = 2*pi*21e6
let w1 = 2*pi*1e6
let vin = v(inp)-v(inn)
let vout = v(ifp)-v(ifn)
let in_s = vin*sin(w21*time)
let in_c = vin*cos(w21*time)
let out_s = vout*sin(w1*time)
let out_c = vout*cos(w1*time)
meas tran is_in integ in_s from=0.5u to=1.5u
meas tran ic_in integ in_c from=0.5u to=1.5u
meas tran is_out integ out_s from=0.5u to=1.5u
meas tran ic_out integ out_c from=0.5u to=1.5u
let mixer_input = 2/1u*sqrt(is_in^2 + ic_in^2)
let mixer_conversion = 2/1u*sqrt(is_out^2 + ic_out^2)/mixer_input
print mixer_input mixer_conversion

* OUTPUT LIMIT
alterparam tone=$tone_large
reset
save v(inp) v(inn) v(ifp) v(ifn)
tran 0.5n 1.5u 0 0.5n
let w21 = 2*pi*21e6
let w1 = 2*pi*1e6
let vin = v(inp)-v(inn)
let vout = v(ifp)-v(ifn)
let in_s = vin*sin(w21*time)
let in_c = vin*cos(w21*time)
let out_s = vout*sin(w1*time)
let out_c = vout*cos(w1*time)
meas tran is_in integ in_s from=0.5u to=1.5u
meas tran ic_in integ in_c from=0.5u to=1.5u
meas tran is_out integ out_s from=0.5u to=1.5u
meas tran ic_out integ out_c from=0.5u to=1.5u
let mixer_drive = 2/1u*sqrt(is_in^2 + ic_in^2)
let mixer_output = 2/1u*sqrt(is_out^2 + ic_out^2)
print mixer_drive mixer_output
rusage time
.endc
.end
