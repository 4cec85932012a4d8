flash4 power-down current with the clock running and the bias sink biased
.include spice/slice.spice
.include spice/core.spice
.include build/encoder/encoder.spice
.include spice/flash4.spice
.include benches/fixture/pins.spice
.include benches/fixture/outputs.spice

* gear, because the average supply current at typical is 0.1 uA of switching charge and trap raises it by 60%
.option method=gear

.csparam tstart={2/fclk}
.csparam tstop={6/fclk}

vinp_src vinp_drive 0 {vcm+0.1}
vinn_src vinn_drive 0 {vcm-0.1}
rinp vinp_drive vinp 50
rinn vinn_drive vinn 50
vpd_in pd_in 0 {vdd}

xdut vdd 0 vinp vinn vrefp vrefn ibias clk pd d3 d2 d1 d0 flash4

.control
set num_threads=1
save i(vdd) i(vrefp_src) i(vrefn_src) i(vsense_ibias)
tran 100p $&tstop
meas tran i_vdd avg i(vdd) from=$&tstart to=$&tstop
meas tran i_refp avg i(vrefp_src) from=$&tstart to=$&tstop
meas tran i_refn avg i(vrefn_src) from=$&tstart to=$&tstop
meas tran i_sink avg i(vsense_ibias) from=$&tstart to=$&tstop
let idd_ua = (abs(i_vdd) + abs(i_refp) + abs(i_refn))*1e6
let sink_ua = i_sink*1e6
echo "idd_ua = $&idd_ua"
echo "sink_ua = $&sink_ua"
.endc
.end
