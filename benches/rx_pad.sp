rx_pad capacitance at the centre-tap voltage

vdd vdd 0 {vdd}

* pad held at 0.9 V through a high resistance, probed by a 1 V AC step through a large coupling cap
vbias bias 0 0.9
rfeed bias pad 1meg
vprobe drive 0 dc 0 ac 1
cprobe drive pad 1
xpad pad vdd 0 rx_pad

.ac dec 10 1e8 1e10

.control
set num_threads=1
run
let cpad = -imag(i(vprobe)) / (2*pi*frequency)
meas ac cpad_1g find cpad at=1e9
meas ac cpad_100m find cpad at=1e8
let pad_cap_ff = cpad_1g * 1e15
let pad_cap_100m_ff = cpad_100m * 1e15
echo "pad_cap_ff = $&pad_cap_ff"
echo "pad_cap_100m_ff = $&pad_cap_100m_ff"
.endc
.end
