* electrode and tissue interface, 10 Mohm in parallel with 1 nF

.subckt electrode tissue pad
relectrode tissue pad 10meg
celectrode tissue pad 1n
.ends electrode
