# ARLEN

ARLEN sizes low-power folded-cascode amplifiers for capacitive MEMS readouts on IHP SG13G2 and
carries them to sign-off. It is written in Tcl 8.6 and tested with tcltest. It drives ngspice through
plain decks and Magic through Tcl. The input-pair length comes from the flicker-noise optimum of
"Designing CMOS folded-cascode operational amplifier with flicker noise minimisation" (Chan, Ng, Siek
and Lau, Microelectronics Journal, Sections 2 and 3).

The first block is `fc_ota`, a high-swing folded cascode with its bias inside the cell, sized from
hand calculations and single-device runs until the sizer exists (doc/hand_sizing.md). Every view is written from one sizes file, design/fc_ota.sizes.tcl.

| port | direction | function |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | single-ended output, 5 pF load |
| VDD | supply | 1.2 V |
| VSS | supply | ground, the only substrate tie |

## Commands

    make          # write the netlist and benches, lay out fc_ota and run the sign-off
    make test     # the tcltest suite, then the whole build and `signoff run signoff/fc_ota.toml`

`make test` is the project's test command, and .ci/run calls it. Other targets run parts on their own.

| target | result |
|---|---|
| `make netlist` | views/fc_ota.spice from the sizes file |
| `make benches` | benches/*.sp from benches/templates |
| `make gds` | build/gds/fc_ota.gds from layout/fc_ota.tcl in Magic |
| `make signoff` | `signoff run signoff/fc_ota.toml` |
| `make compare` | the single-device noise comparison that chose the input type |
| `make window` | open-loop gain against vcm at the 15 points |
| `make points` | operating points and branch currents at the 15 points |
| `make crossings` | op, ac and noise at sf and fs against both resistor extremes |

## Tools

The project needs ngspice, Magic, KLayout with its Python module ($PYTHON_EXE), Netgen, OpenVAF,
tclsh with tcllib, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the machine's sign-off command.
`signoff run signoff/fc_ota.toml` judges the block: DRC, LVS and extraction of the layout, then every
row of the specification on the RC-extracted netlist at the corners tt, ss, ff, ss_rlow and ff_rhigh
and at -20, 27 and 85 C. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| lib/arlen | sizes file reader, circuit topology, input-type comparison, study summaries |
| lib/arlen/write | netlist and bench writers |
| design | sizes file, input-type deck, window study |
| views | netlist (generated) |
| benches | ngspice decks (generated) and their templates |
| layout | Magic Tcl layout script and its helper library |
| signoff | sign-off configuration, locked limits, pending list |
| doc | design notes and the review table |
| tests | tcltest files; tests/cases holds inputs written here, tests/faults the planted bugs |

The specification in signoff/fc_ota.limits.toml is a locked copy and is never edited here.
