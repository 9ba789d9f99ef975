origin {mirror study attempt 2, M8 and M9 towards strong inversion, M7 and M10 in weak inversion at 1 um}
mirror low_voltage
remove {RB2}
devices {
    M7  {type nmos w 16   l 1   ng 2  count 1 role {mirror cascode, diode side, weak inversion}}
    M10 {type nmos w 16   l 1   ng 2  count 1 role {mirror cascode, output side, weak inversion}}
    M8  {type nmos w 0.5  l 8   ng 1  count 1 role {mirror, diode side, towards strong inversion}}
    M9  {type nmos w 0.5  l 8   ng 1  count 1 role {mirror, output side, towards strong inversion}}
    MB5 {type pmos w 9    l 20  ng 1  count 1 role {cascode bias source, one unit of MB4}}
    MB6 {type nmos w 0.2  l 8   ng 1  count 1 role {cascode bias diode, reduced W/L}}
}
