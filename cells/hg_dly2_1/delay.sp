hg_dly2_1 delay and output slew, A to X
* tools/schematic_delay.py rewrites the .lib, .include, supply, .temp and xdut lines for each cell and corner

.lib cornerMOSlv.lib mos_tt
.include hg_dly2_1.spice
.param supply=1.2
.temp 25

* a 161 ps full ramp has the 96.6 ps 20-80 % slew of the kit's liberty index
.param ramp=161p
.param rise_at=0.5n
.param fall_at=4n

vdd vdd 0 {supply}
vss vss 0 0
va a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {supply} {fall_at} {supply} {fall_at+ramp} 0)
xdut x a vdd vss hg_dly2_1
cload x 0 23.4f

.tran 1p 8n

.meas tran tplh trig v(a) val={supply/2} rise=1 targ v(x) val={supply/2} rise=1
.meas tran tphl trig v(a) val={supply/2} fall=1 targ v(x) val={supply/2} fall=1
.meas tran rise_slew trig v(x) val={0.2*supply} rise=1 targ v(x) val={0.8*supply} rise=1
.meas tran fall_slew trig v(x) val={0.8*supply} fall=1 targ v(x) val={0.2*supply} fall=1
.meas tran delay param='(tplh+tphl)/2'

.end
