* a 100 fF capacitor charged from the supply through a switch, with a 1 uA standing leak
vvdd vdd 0 1.2
vctl ctl 0 pwl(0 0 1n 0 1.01n 1.2)
s1 vdd out ctl 0 switch
.model switch sw vt=0.6 vh=0 ron=1k roff=1e12
c1 out 0 100f
rleak vdd 0 1.2meg
.end
