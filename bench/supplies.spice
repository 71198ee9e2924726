* supply, reference sink and a quiet vcm behind 1 kohm

vdd vdd 0 {vdd}
vss vss 0 0
iref iref vss 1u
riref iref vss 100meg
vcmq vcmq 0 {vdd/2}
rvcm vcmq vcm 1k
