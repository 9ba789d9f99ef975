origin {mirror study attempt 1, separate cascode bias from a diode of reduced W/L, mirror devices of the hand sizing}
mirror low_voltage
devices {
    MB5 {type pmos w 9    l 20  ng 1  count 1 role {cascode bias source, one unit of MB4}}
    MB6 {type nmos w 0.75 l 8   ng 1  count 1 role {cascode bias diode, reduced W/L}}
}
