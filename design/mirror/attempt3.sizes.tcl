cell fc_ota
origin {mirror study attempt 3, devices of attempt 2 with RB2 of the same rppd under the bias diode so that VDS8 tracks the bias current}
mirror low_voltage
polarity n
vdd 1.2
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
    M7  {type nmos w 16   l 1   ng 2  count 1 role {mirror cascode, diode side, weak inversion}}
    M10 {type nmos w 16   l 1   ng 2  count 1 role {mirror cascode, output side, weak inversion}}
    M8  {type nmos w 0.5  l 8   ng 1  count 1 role {mirror, diode side, towards strong inversion}}
    M9  {type nmos w 0.5  l 8   ng 1  count 1 role {mirror, output side, towards strong inversion}}
    MB1 {type nmos w 4    l 8   ng 1  count 1 role {beta multiplier, unit device}}
    MB2 {type nmos w 16   l 8   ng 4  count 1 role {beta multiplier, K = 4}}
    RB1 {type rppd w 0.5  l 520 segments 52 role {beta multiplier resistor}}
    MB3 {type pmos w 9    l 20  ng 1  count 1 role {beta multiplier mirror}}
    MB4 {type pmos w 9    l 20  ng 1  count 1 role {beta multiplier diode, unit of M3 and M4}}
    MB7 {type nmos w 2    l 8   ng 1  count 1 role {cascode bias sink, half unit}}
    MB8 {type pmos w 0.3  l 5   ng 1  count 1 role {cascode bias diode, moderate inversion, VSD3 = VSG(MB8) - VSG5}}
    MB5 {type pmos w 9    l 20  ng 1  count 1 role {cascode bias source, one unit of MB4}}
    MB6 {type nmos w 0.45 l 8   ng 1  count 1 role {cascode bias diode}}
    RB2 {type rppd w 0.5  l 520 segments 52 role {cascode bias resistor, 52 segments as RB1}}
    MS1 {type nmos w 1    l 0.5 ng 1  count 1 role {start-up injector}}
    MS2 {type nmos w 1    l 2   ng 1  count 1 role {start-up release}}
    MS3 {type pmos w 4    l 0.13 ng 1 count 1 role {start-up hold, off-state leakage}}
    MSC {type pmos w 4    l 4   ng 1  count 1 role {start-up coupling capacitor}}
}
