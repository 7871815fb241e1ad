headroom of every saturated signal device in the chain, receiving at maximum gain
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

vsig sig 0 0
xprobe rfp rfn sig nmr_probe
xdut rfp rfn lop lon ifp ifn g1 g0 pd ena vdda 0 blorx_rx

cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k

* LNA REPLICAS
* The drawn LNA is simulated from its extracted netlist, where devices are renumbered, so one unit
* of each input device follows the terminals of both sides through VCVS copies.
erngp rngp 0 rfp 0 1
erngn rngn 0 rfn 0 1
erpgp rpgp 0 xdut.xlna.pgate_p 0 1
erpgn rpgn 0 xdut.xlna.pgate_n 0 1
eroutn routn 0 xdut.lnan 0 1
eroutp routp 0 xdut.lnap 0 1
ervdd rvdd 0 vdda 0 1
xrepnp routn rngp 0 0 sg13_lv_nmos w=42u l=0.13u ng=4
xrepnn routp rngn 0 0 sg13_lv_nmos w=42u l=0.13u ng=4
xreppp routn rpgp rvdd rvdd sg13_lv_pmos w=100u l=0.3u ng=4
xreppn routp rpgn rvdd rvdd sg13_lv_pmos w=100u l=0.3u ng=4

.control
op

* MARGIN |VDS| - |VDSAT|
let m_xrepnp = abs(@n.xrepnp.nsg13_lv_nmos[vds]) - @n.xrepnp.nsg13_lv_nmos[vdss]
let m_xrepnn = abs(@n.xrepnn.nsg13_lv_nmos[vds]) - @n.xrepnn.nsg13_lv_nmos[vdss]
let m_xreppp = abs(@n.xreppp.nsg13_lv_pmos[vds]) - abs(@n.xreppp.nsg13_lv_pmos[vdss])
let m_xreppn = abs(@n.xreppn.nsg13_lv_pmos[vds]) - abs(@n.xreppn.nsg13_lv_pmos[vdss])
let lna_margin = min(min(min(m_xrepnp, m_xrepnn), m_xreppp), m_xreppn)

let m_xvga_xm1 = abs(@n.xdut.xvga.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xvga.xm1.nsg13_lv_pmos[vdss])
let m_xvga_xm2 = abs(@n.xdut.xvga.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xvga.xm2.nsg13_lv_pmos[vdss])
let m_xvga_xm3 = abs(@n.xdut.xvga.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xvga.xm3.nsg13_lv_pmos[vdss])
let m_xvga_xm4 = abs(@n.xdut.xvga.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xvga.xm4.nsg13_lv_pmos[vdss])
let m_xvga_xm13 = abs(@n.xdut.xvga.xm13.nsg13_lv_nmos[vds]) - @n.xdut.xvga.xm13.nsg13_lv_nmos[vdss]
let m_xvga_xm14 = abs(@n.xdut.xvga.xm14.nsg13_lv_nmos[vds]) - @n.xdut.xvga.xm14.nsg13_lv_nmos[vdss]
let vga_margin = min(min(min(min(min(m_xvga_xm1, m_xvga_xm2), m_xvga_xm3), m_xvga_xm4), m_xvga_xm13), m_xvga_xm14)

let m_xmix_xm1 = abs(@n.xdut.xmix.xm1.nsg13_lv_nmos[vds]) - @n.xdut.xmix.xm1.nsg13_lv_nmos[vdss]
let m_xmix_xm2 = abs(@n.xdut.xmix.xm2.nsg13_lv_nmos[vds]) - @n.xdut.xmix.xm2.nsg13_lv_nmos[vdss]
let m_xmix_xml1 = abs(@n.xdut.xmix.xml1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmix.xml1.nsg13_lv_pmos[vdss])
let m_xmix_xml2 = abs(@n.xdut.xmix.xml2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmix.xml2.nsg13_lv_pmos[vdss])
let m_xmix_xmca = abs(@n.xdut.xmix.xmca.nsg13_lv_nmos[vds]) - @n.xdut.xmix.xmca.nsg13_lv_nmos[vdss]
let m_xmix_xmcb = abs(@n.xdut.xmix.xmcb.nsg13_lv_nmos[vds]) - @n.xdut.xmix.xmcb.nsg13_lv_nmos[vdss]
let m_xmix_xmta = abs(@n.xdut.xmix.xmta.nsg13_lv_nmos[vds]) - @n.xdut.xmix.xmta.nsg13_lv_nmos[vdss]
let m_xmix_xmtb = abs(@n.xdut.xmix.xmtb.nsg13_lv_nmos[vds]) - @n.xdut.xmix.xmtb.nsg13_lv_nmos[vdss]
let mixer_margin = min(min(min(min(min(min(min(m_xmix_xm1, m_xmix_xm2), m_xmix_xml1), m_xmix_xml2), m_xmix_xmca), m_xmix_xmcb), m_xmix_xmta), m_xmix_xmtb)

let vds_margin = min(lna_margin, min(vga_margin, mixer_margin))
print lna_margin vga_margin mixer_margin vds_margin
rusage time
.endc
.end
