input pair type: sg13_lv_nmos against sg13_lv_pmos, same size and current as M1
* run: make compare; tt, 27 C, both devices W = 80 um, L = 8 um, 10 fingers, 1.55 uA, |VDS| near 0.6 V
* the drain is fed by the bias current and the gate follows it through a level shift and a
* noiseless LC filter, so the device carries exactly id1 and the AC input drives the gate alone
.lib cornerMOSlv.lib mos_tt
.param id1=1.55u
vdd vdd 0 1.2

irn vdd dn dc {id1}
xn dn gn 0 0 sg13_lv_nmos w=80u l=8u ng=10
vsn dn an 0.4
lfn an bn 1e9
cfn bn 0 1
vgn gn bn dc 0 ac 1

irp dp 0 dc {id1}
xp dp gp vdd vdd sg13_lv_pmos w=80u l=8u ng=10
vsp ap dp 0.25
lfp ap bp 1e9
cfp bp 0 1
vgp gp bp dc 0 ac 1

.control
set num_threads=1
op
let nmos_vds=v(dn)
let pmos_vsd=1.2-v(dp)
let nmos_gm_us=@n.xn.nsg13_lv_nmos[gm]*1e6
let pmos_gm_us=@n.xp.nsg13_lv_pmos[gm]*1e6
let nmos_id_ua=@n.xn.nsg13_lv_nmos[ids]*1e6
let pmos_id_ua=abs(@n.xp.nsg13_lv_pmos[ids])*1e6
print nmos_id_ua pmos_id_ua nmos_vds pmos_vsd nmos_gm_us pmos_gm_us
noise v(dn) vgn dec 10 1 100k
setplot noise1
let nmos_vn10_nv=inoise_spectrum[10]*1e9
let nmos_vn1k_nv=inoise_spectrum[30]*1e9
let nmos_vn100k_nv=inoise_spectrum[50]*1e9
print nmos_vn10_nv nmos_vn1k_nv nmos_vn100k_nv
noise v(dp) vgp dec 10 1 100k
setplot noise3
let pmos_vn10_nv=inoise_spectrum[10]*1e9
let pmos_vn1k_nv=inoise_spectrum[30]*1e9
let pmos_vn100k_nv=inoise_spectrum[50]*1e9
print pmos_vn10_nv pmos_vn1k_nv pmos_vn100k_nv
.endc
.end
