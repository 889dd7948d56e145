* A planted case: the chip-select register of port 1 is forced low by an ideal source, so a
* run asked for the deselected state must read it back wrong and be void.
vforced xcontrol1.xctrl_dffs.xdff_r0_c0.qint 0 0
