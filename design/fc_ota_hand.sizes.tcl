cell fc_ota
origin {hand sizing, doc/hand_sizing.md, with the low-voltage mirror of design/mirror/attempt4.tcl}
polarity n
vdd 1.2
mirror low_voltage
vcm 0.55
cl_pf 5
devices {
    M1  {type nmos w 80   l 8   ng 10 count 1 role {input pair A}}
    M2  {type nmos w 80   l 8   ng 10 count 1 role {input pair B}}
    M11 {type nmos w 60   l 8   ng 15 count 1 role {tail source, 15 units of MB1}}
    M3  {type pmos w 99   l 20  ng 11 count 1 role {folding source, 11 units of MB4}}
    M4  {type pmos w 99   l 20  ng 11 count 1 role {folding source, 11 units of MB4}}
    M5  {type pmos w 32   l 2   ng 4  count 1 role {folding cascode}}
    M6  {type pmos w 32   l 2   ng 4  count 1 role {folding cascode}}
    M7  {type nmos w 32   l 1   ng 4  count 1 role {mirror cascode, diode side, weak inversion, gate on vbn}}
    M10 {type nmos w 32   l 1   ng 4  count 1 role {mirror cascode, output side, weak inversion, gate on vbn}}
    M8  {type nmos w 4    l 8   ng 1  count 1 role {mirror, diode side, gate on x1}}
    M9  {type nmos w 4    l 8   ng 1  count 1 role {mirror, output side, gate on x1}}
    MB1 {type nmos w 8    l 16  ng 2  count 1 role {beta multiplier, unit device, W/L of the tail unit at four times its area}}
    MB2 {type nmos w 32   l 16  ng 8  count 1 role {beta multiplier, K = 4}}
    RB1 {type rppd w 0.5  l 470 segments 47 role {beta multiplier resistor}}
    MB3 {type pmos w 9    l 20  ng 1  count 1 role {beta multiplier mirror}}
    MB4 {type pmos w 9    l 20  ng 1  count 1 role {beta multiplier diode, unit of M3 and M4}}
    MB7 {type nmos w 2    l 8   ng 1  count 1 role {cascode bias sink, half unit}}
    MB8 {type pmos w 0.3  l 5   ng 1  count 1 role {cascode bias diode, moderate inversion, VSD3 = VSG(MB8) - VSG5}}
    MB5 {type pmos w 9    l 20  ng 1  count 1 role {cascode bias source of the mirror, one unit of MB4}}
    MB6 {type nmos w 1.6  l 2   ng 1  count 1 role {cascode bias diode of the mirror, 16 times the current density of M7 at tt 27 C}}
    RB2 {type rppd w 0.5  l 720 segments 36 role {cascode bias resistor of the mirror, the core's rppd in 20 um segments, VDS8 = I RB2 + UT ln 16}}
    MS1 {type nmos w 0.3  l 4   ng 1  count 1 role {start-up injector, narrow and long for little off-state leakage into vbo}}
    MS2 {type nmos w 4    l 1   ng 1  count 1 role {start-up release, holds ns low against MS3}}
    MS3 {type pmos w 0.3  l 100 ng 1  count 1 role {start-up pull-up on vbi, weaker once the core runs}}
    MSC {type pmos w 4    l 4   ng 1  count 1 role {start-up coupling capacitor}}
}
branches {
    core_unit    {devices {MB1 MB3} tt_ua 0.204 worst_ua 0.283 worst {ff 85} run {make points}}
    core_k       {devices {MB2 MB4 RB1} tt_ua 0.205 worst_ua 0.284 worst {ff 85} run {make points}}
    cascode_bias {devices {MB7 MB8} tt_ua 0.105 worst_ua 0.156 worst {ff 85} run {make points}}
    mirror_bias  {devices {MB5 MB6 RB2} tt_ua 0.204 worst_ua 0.281 worst {ff 85} run {make points}}
    start_up     {devices {MS1 MS2 MS3 MSC} tt_ua 0.067 worst_ua 0.092 worst {ff_rhigh -20} run {make points}}
}
figures {
    gm1_highest_r_us   {value 42.4 point {ss -20} run {make points}}
    idd_lowest_r_85_ua {value 7.22 point {ff 85} run {make points}}
    window_v           {value {0.287 0.851} point {vcm 0.55} run {make window}}
}
