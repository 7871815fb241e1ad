VGA block for the model: gain at each code, coupling, isolation, noise and output limit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param enon=0 g1on=1 g0on=1 tone=0

* SUPPLY AND CONTROLS
vdd vdda 0 {vdd}
vpd pd 0 0
vena ena 0 {enon*vdd}
vg1 g1 0 {g1on*vdd}
vg0 g0 0 {g0on*vdd}

* BIAS CELL
* IB_LNA is sunk at VSSA, where its mirror stays in saturation.
xbias vdda 0 pd iblna ibvga ibmix blorx_bias
vlnaib iblna 0 0

* LNA OUTPUT MODEL
* One source drives both legs so that .noise has a single input, as in the VGA block bench.
vsig sig 0 dc 0 ac 1 sin(0 {tone} 21meg)
vcm cm 0 0.6
esp srcp cm sig 0 0.5
esn cm srcn sig 0 0.5
rsp srcp inp 1.5k noisy=0
rsn srcn inn 1.5k noisy=0

* DUT AND ISOLATION SWITCHES
xdut inp inn gp gn vcm outp outn ocm g1 g0 pd ibvga vdda 0 blorx_vga
xisov gp gn vcm ena 0 blorx_iso
xisom outp outn ocm ena 0 blorx_iso

* LOAD: THE MIXER
* The LO is static, LON high, as in the operating point of the mixer block bench.
vlop lops 0 0
vlon lons 0 {vdd}
rlop lops lop 50
rlon lons lon 50
xmix outp outn lop lon ifp ifn mixcm mixcm pd ena ibmix vdda 0 blorx_mixer
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k noisy=0

* WIRE LOADS OF THE TOP LEVEL
cw3 inp 0 40f
cw4 inn 0 40f
cw5 outp 0 40f
cw6 outn 0 40f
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

* GAIN AT EACH CODE
ac lin 1 21meg 21meg
let vga_gain_11 = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let vga_gate_11 = mag((v(gp)-v(gn))/(v(inp)-v(inn)))
print vga_gain_11
set gainplot = $curplot
noise v(outp,outn) vsig lin 1 21meg 21meg
setplot noise1
let vga_noise = onoise_spectrum/mag({$gainplot}.vga_gain_11*({$gainplot}.v(inp)-{$gainplot}.v(inn)))
print vga_noise
alterparam g0on=0
reset
ac lin 1 21meg 21meg
let vga_gain_10 = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
print vga_gain_10
alterparam g1on=0
alterparam g0on=1
reset
ac lin 1 21meg 21meg
let vga_gain_01 = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
print vga_gain_01
alterparam g0on=0
reset
ac lin 1 21meg 21meg
let vga_gain_00 = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
print vga_gain_00

* INPUT COUPLING AT CODE 11
alterparam g1on=1
alterparam g0on=1
reset
ac dec 20 1k 100meg
let vga_response = mag((v(gp)-v(gn))/(v(inp)-v(inn)))/{$gainplot}.vga_gate_11
meas ac vga_corner when vga_response=0.7071 rise=1

* ISOLATION, ENA HIGH
* Each factor is the ratio of one transfer with ENA high to the same with ENA low:
* the pins to the pair gates, and the pair gates to the mixer input.
alterparam enon=1
reset
ac lin 1 21meg 21meg
let vga_iso = mag((v(gp)-v(gn))/(v(inp)-v(inn)))/{$gainplot}.vga_gate_11
let mixer_iso = mag((v(outp)-v(outn))/(v(gp)-v(gn)))/({$gainplot}.vga_gain_11/{$gainplot}.vga_gate_11)
print vga_iso mixer_iso

* OUTPUT LIMIT AT CODE 11
* The tone would give 0.8 V at the output if the stage were linear, about 1 dB into compression,
* up to 0.4 V at the input for a VGA with little gain.
let tone_large = 0.8/{$gainplot}.vga_gain_11
let tone_large = (tone_large + 0.4 - abs(tone_large - 0.4))/2
set tone_large = "$&tone_large"
alterparam enon=0
alterparam tone=$tone_large
reset
save v(inp) v(inn) v(outp) v(outn)
tran 1n 1.2u 0 1n
let w21 = 2*pi*21e6
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let in_s = vin*sin(w21*time)
let in_c = vin*cos(w21*time)
let out_s = vout*sin(w21*time)
let out_c = vout*cos(w21*time)
meas tran is_in integ in_s from=0.2u to=1.2u
meas tran ic_in integ in_c from=0.2u to=1.2u
meas tran is_out integ out_s from=0.2u to=1.2u
meas tran ic_out integ out_c from=0.2u to=1.2u
let vga_drive = 2/1u*sqrt(is_in^2 + ic_in^2)
let vga_output = 2/1u*sqrt(is_out^2 + ic_out^2)
print vga_drive vga_output
rusage time
.endc
.end
