* device voltage case: the cell of cells.spice with its nets driven to known voltages
.include cells.spice
xdut vdd vss a b c w dvcell
vdd vdd 0 1.8
vss vss 0 0
va a 0 0.9
vb b 0 0.6
vc c 0 0.9
vw w 0 0.9
.control
tran 0.5n 4n
set filetype=ascii
write osc.raw
.endc
.end
