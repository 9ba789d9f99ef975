origin {mirror study attempt 4, cascode bias diode MB6 at a fixed density ratio to M7 over RB2 of the core's rppd, so that VDS8 = I RB2 + UT ln r follows VDSsat8}
mirror low_voltage
devices {
    M8  {type nmos w 4    l 8   ng 1  count 1 role {mirror, diode side, gate on x1}}
    M9  {type nmos w 4    l 8   ng 1  count 1 role {mirror, output side, gate on x1}}
    M7  {type nmos w 32   l 1   ng 4  count 1 role {mirror cascode, diode side, weak inversion, gate on vbn}}
    M10 {type nmos w 32   l 1   ng 4  count 1 role {mirror cascode, output side, weak inversion, gate on vbn}}
    MB5 {type pmos w 9    l 20  ng 1  count 1 role {cascode bias source of the mirror, one unit of MB4}}
    MB6 {type nmos w 1.6  l 2   ng 1  count 1 role {cascode bias diode, 16 times the current density of M7 at tt 27 C}}
    RB2 {type rppd w 0.5  l 720 segments 36 role {cascode bias resistor of the core's rppd, 36 segments of 20 um}}
}
