* mode pins held low by the chip's controller, through its output resistance

vfast fast_drive vss 0
rfast fast_drive fast 1k
vpd pd_drive vss 0
rpd pd_drive pd 1k
