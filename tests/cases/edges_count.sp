* rising-edge count of the trim on a known pulse
vvdd vdd 0 1.8
vclk clk 0 CLOCK
rload clk 0 1k
vpclk pclk 0 OTHER
rpload pclk 0 1k
.control
set num_threads=1
tran 100p STOP
set countfrom = 10e-9
NODE
EDGES
echo "counted $&edgecount $&fcount $&tfirst"
quit
.endc
.end
