cell fc_ota
polarity n
mirror cascode
vdd 1.2
vcm 0.6
devices {
    M1  {type nmos w 20  l 4   ng 2 count 1 role {input pair A}}
    M2  {type nmos w 20  l 4   ng 2 count 1 role {input pair B}}
    M11 {type nmos w 4   l 2   ng 4 count 1 role tail}
    M3  {type pmos w 10  l 5   ng 2 count 1 role {folding source}}
    M4  {type pmos w 10  l 5   ng 2 count 1 role {folding source}}
    M5  {type pmos w 4   l 1   ng 1 count 1 role {folding cascode}}
    M6  {type pmos w 4   l 1   ng 1 count 1 role {folding cascode}}
    M7  {type nmos w 4   l 1   ng 1 count 1 role {mirror cascode}}
    M10 {type nmos w 4   l 1   ng 1 count 1 role {mirror cascode}}
    M8  {type nmos w 2   l 10  ng 1 count 1 role mirror}
    M9  {type nmos w 2   l 10  ng 1 count 1 role mirror}
    MB1 {type nmos w 1   l 2   ng 1 count 1 role {core unit}}
    MB2 {type nmos w 4   l 2   ng 4 count 1 role {core K}}
    RB1 {type rppd w 0.5 l 100 segments 1 role {core resistor}}
    MB3 {type pmos w 2   l 5   ng 1 count 1 role {core mirror}}
    MB4 {type pmos w 2   l 5   ng 1 count 1 role {core diode}}
    MB7 {type nmos w 1   l 2   ng 1 count 1 role {cascode bias sink}}
    MB8 {type pmos w 0.5 l 10  ng 1 count 1 role {cascode bias diode}}
    MB5 {type pmos w 2   l 5   ng 1 count 1 role {cascode bias source}}
    MB6 {type nmos w 0.5 l 4   ng 1 count 1 role {cascode bias diode}}
    MS1 {type nmos w 1   l 0.5 ng 1 count 1 role injector}
    MS2 {type nmos w 1   l 2   ng 1 count 1 role release}
    MS3 {type pmos w 4   l 0.13 ng 1 count 1 role hold}
    MSC {type pmos w 4   l 4   ng 1 count 1 role coupling}
}
