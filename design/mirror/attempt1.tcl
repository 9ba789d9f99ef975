origin {mirror study attempt 1, separate cascode bias from a diode of reduced W/L, mirror devices of the hand sizing}
mirror low_voltage
remove {RB2}
devices {
    M7  {type nmos w 8    l 2   ng 1  count 1 role {mirror cascode, diode side}}
    M10 {type nmos w 8    l 2   ng 1  count 1 role {mirror cascode, output side}}
    M8  {type nmos w 2.4  l 8   ng 1  count 1 role {mirror, diode side}}
    M9  {type nmos w 2.4  l 8   ng 1  count 1 role {mirror, output side}}
    MB5 {type pmos w 9    l 20  ng 1  count 1 role {cascode bias source, one unit of MB4}}
    MB6 {type nmos w 0.75 l 8   ng 1  count 1 role {cascode bias diode, reduced W/L}}
}
