.subckt blorx_vga INP INN GP GN VCM OUTP OUTN OCM G1 G0 PD IB VDDA VSSA

* INPUT COUPLING
* Kept small for the chip's MIM budget. The loss against the pair's 1.2 pF of gate
* capacitance is made up in gain, and the larger bias resistor keeps the time constant.
XC1 INP GP cap_cmim w=28.98u l=28.98u m=4   ; 5.0 pF, 0.6 us with the 120k bias; units under 30u, sized for the 58u x 58u value
XC2 INN GN cap_cmim w=28.98u l=28.98u m=4
XR1A GP R1A VSSA rppd w=0.5u l=58.3u b=0   ; 120k in four straight segments beside the capacitors, as one 234u body
XR1B R1A R1B VSSA rppd w=0.5u l=58.3u b=0
XR1C R1B R1C VSSA rppd w=0.5u l=58.3u b=0
XR1D R1C VCM VSSA rppd w=0.5u l=58.3u b=0
XR2A GN R2A VSSA rppd w=0.5u l=58.3u b=0
XR2B R2A R2B VSSA rppd w=0.5u l=58.3u b=0
XR2C R2B R2C VSSA rppd w=0.5u l=58.3u b=0
XR2D R2C VCM VSSA rppd w=0.5u l=58.3u b=0

* INPUT PAIR
XM1 OUTN GP SP VDDA sg13_lv_pmos w=300u l=0.18u ng=60   ; gm/Id 16 at 0.5 mA, L above min for ro
XM2 OUTP GN SN VDDA sg13_lv_pmos w=300u l=0.18u ng=60
XM3 SP PB VDDA VDDA sg13_lv_pmos w=96u l=0.75u ng=16 m=12   ; 12 x 44 uA split tail, W/L for Vdsat at slow PMOS, hot, low supply
XM4 SN PB VDDA VDDA sg13_lv_pmos w=96u l=0.75u ng=16 m=12

* DEGENERATION
* The three sections are shorted in thermometer order, so every code halves
* 1/gm plus half the string. XM5 and XM6 in series short the whole string at code 11.
XR3 SP N1 VSSA rsil w=1u l=42.5u b=0   ; 300, in from code 10 down
XR4 N1 N2 VSSA rsil w=1u l=97u b=0   ; 690, in from code 01 down
XR5A N2 R5A VSSA rsil w=1u l=74.48u b=0   ; 1.55k, in at code 00; three straight segments for the bent 74.5u body
XR5B R5A R5B VSSA rsil w=1u l=74.48u b=0
XR5C R5B SN VSSA rsil w=1u l=74.48u b=0
XM5 SP G1B NS VDDA sg13_lv_pmos w=400u l=0.13u ng=80   ; 13 ohm each
XM6 NS G0B SN VDDA sg13_lv_pmos w=400u l=0.13u ng=80
XM7 N1 G1B SN VDDA sg13_lv_pmos w=80u l=0.13u ng=16   ; 65 ohm, in series with XR3 at code 10
XM8 N2 G0B SN VDDA sg13_lv_pmos w=60u l=0.13u ng=12   ; 85 ohm against 1.55k

* GAIN DECODE
* A switch closes only when its inverter pulls the gate low. With the gates tied
* straight to G1 and G0, code 11 would leave every section in.
XM9 G1B G1 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XM10 G1B G1 VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XM11 G0B G0 VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XM12 G0B G0 VDDA VDDA sg13_lv_pmos w=2u l=0.13u

* LOADS
XR6 OUTP VSSA VSSA rppd w=2u l=17.8u b=0   ; 2.4k, 0.13 mA gives 0.32 V
XR7 OUTN VSSA VSSA rppd w=2u l=17.8u b=0
XM13 OUTP BG VSSA VSSA sg13_lv_nmos w=56u l=4u ng=8 m=17   ; bleed 17 x 23 uA, long L for ro, wide for Vdsat
XM14 OUTN BG VSSA VSSA sg13_lv_nmos w=56u l=4u ng=8 m=17
XR8A OUTP R8A VSSA rppd w=0.5u l=98.23u b=0   ; 100k, 55 x load; two straight segments for the bent 98u body
XR8B R8A OCM VSSA rppd w=0.5u l=98.23u b=0
XR9A OUTN R9A VSSA rppd w=0.5u l=98.23u b=0
XR9B R9A OCM VSSA rppd w=0.5u l=98.23u b=0

* BIAS
XM15 IB IB VSSA VSSA sg13_lv_nmos w=14u l=4u ng=2   ; pin above 0.3 V at ff_hot
XM16 PBC IB VSSA VSSA sg13_lv_nmos w=14u l=4u ng=2 m=2   ; 40 uA
XM17 PB PB VDDA VDDA sg13_lv_pmos w=96u l=0.75u ng=16
XM18 VCM PB VDDA VDDA sg13_lv_pmos w=96u l=0.75u ng=16 m=2   ; 90 uA
XR10 VCM VR VSSA rppd w=1u l=7.5u b=0   ; 2.0k with the switch, 0.19 V, balances tail and pair margins at 1.08 V and 125 C
XM26 VR PDB VSSA VSSA sg13_lv_nmos w=10u l=0.13u   ; opens the VCM load in power-down

* BLEED REFERENCE
* The bleed gate is set from a copy of the tail current, not from IB. Both
* sides of the output current then see the same XM16 error, which the
* bleed ratio would otherwise multiply by 3.4 at the outputs.
XM23 BG PB VDDA VDDA sg13_lv_pmos w=96u l=0.75u ng=16
XM24 BG BG VSSA VSSA sg13_lv_nmos w=56u l=4u ng=8 m=2   ; bleed at 8.5 tail units

* POWER-DOWN
XM19 PDB PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u
XM20 PDB PD VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XM21 IB PD VSSA VSSA sg13_lv_nmos w=2u l=0.13u
XM22 PB PDB VDDA VDDA sg13_lv_pmos w=2u l=0.13u
XM25 BG PD VSSA VSSA sg13_lv_nmos w=2u l=0.13u

* The pair gates follow VCM to VDDA in power-down, so the pair is off and the
* tails see no drain voltage. Their leakage at ff_hot would otherwise flow
* through the pair into the loads.
XM27 VCM PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u

* XM16 would sit across the supply in power-down, from the PB clamp to VSSA,
* so its drain is opened there.
XM28 PB PDB PBC VSSA sg13_lv_nmos w=42u l=0.13u ng=6   ; 0.7 uA through XM16 at ff_hot without it; 7u fingers as XM16

* ANTENNA TIES
* The control pins reach only gates here, over long rails, until the chip connects them. Each carries the
* n+ diffusion of a device shorted onto it, which, unlike the kit's antenna diode, converges on a fast edge.
* They come from outside the VDDA domain, so no p+ diffusion in the VDDA n-well stands on them.
XTIEG1 G1 G1 G1 VSSA sg13_lv_nmos w=1u l=0.13u
XTIEG0 G0 G0 G0 VSSA sg13_lv_nmos w=1u l=0.13u
XTIEPD PD PD PD VSSA sg13_lv_nmos w=1u l=0.13u

.ends blorx_vga
