origin {mirror study attempt 3, devices of attempt 2 with RB2 of the same rppd under the bias diode so that VDS8 tracks the bias current}
mirror low_voltage
devices {
    M8  {type nmos w 0.5  l 8   ng 1  count 1 role {mirror, diode side, towards strong inversion}}
    M9  {type nmos w 0.5  l 8   ng 1  count 1 role {mirror, output side, towards strong inversion}}
    M7  {type nmos w 16   l 1   ng 2  count 1 role {mirror cascode, diode side, weak inversion}}
    M10 {type nmos w 16   l 1   ng 2  count 1 role {mirror cascode, output side, weak inversion}}
    MB6 {type nmos w 0.45 l 8   ng 1  count 1 role {cascode bias diode}}
    RB2 {type rppd w 0.5  l 520 segments 52 role {cascode bias resistor, 52 segments as RB1}}
    MB5 {type pmos w 9    l 20  ng 1  count 1 role {cascode bias source, one unit of MB4}}
}
