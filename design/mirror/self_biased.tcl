origin {the self-biased cascode mirror of the first signed-off block, M7 and M8 diodes}
mirror self
remove {MB5 MB6 RB2}
devices {
    M7  {type nmos w 8    l 2   ng 1  count 1 role {mirror cascode, diode side}}
    M10 {type nmos w 8    l 2   ng 1  count 1 role {mirror cascode, output side}}
    M8  {type nmos w 2.4  l 8   ng 1  count 1 role {mirror, diode side}}
    M9  {type nmos w 2.4  l 8   ng 1  count 1 role {mirror, output side}}
}
