dda input capacitance at the vnn pin in a unity-gain follower
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
ib vdd ibias dc 10u
vx x vref dc 0 ac 1
xdut vref vref out x out ibias vdd 0 dda
cl out 0 0.5p
.control
op
let cgg4_ff = @n.xdut.xm4.nsg13_lv_nmos[cgg]*1e15
print cgg4_ff
ac lin 1 100k 100k
let cx_ff = -imag(i(vx))/(2*pi*100e3)*1e15
print cx_ff
.endc
.end
