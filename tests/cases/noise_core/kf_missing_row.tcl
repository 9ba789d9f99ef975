# the document's KF tables without the 2-5 um rows
dict create \
    nmos {
        widths {1.5-4.5 4.5-15 15-100 100-inf}
        lengths {
            0-2   {7.69e-24 7.69e-24 7.69e-24 7.69e-24}
            5-inf {6.67e-24 6.67e-24 6.67e-24 6.67e-24}
        }
    } \
    pmos {
        widths {1.5-4.5 4.5-15 15-100 100-inf}
        lengths {
            0-2   {3.58e-25 3.58e-25 3.58e-25 3.58e-25}
            5-inf {2.46e-24 2.46e-24 2.46e-24 2.46e-24}
        }
    }
