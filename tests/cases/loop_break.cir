******************************************************************************
* loop_break.cir  one-pole loop opened between driver and load
******************************************************************************
* driver: gm 1 mS from the load side into 10 kOhm || 10 pF (node x)
gdrv x 0 y 0 1m
rs x 0 10k
cs x 0 10p
* load: 50 kOhm || 5 pF (node y), so that each side loads the other
rl y 0 50k
cl y 0 5p
* the break: v(y) - v(x) injected, and current into x
vbrk y x dc 0 ac 0
iinj 0 x dc 0 ac 0
