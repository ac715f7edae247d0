Pulse response of one channel leg between 50 ohm ports

* CHANNEL
.include channel.sp

* SOURCE AND LOAD
* 2 V open circuit behind 50 ohm is a 1 V incident bit of 62.5 ps with 20 ps edges
Vbit bit 0 PULSE(0 2 100p 20p 20p 42.5p 1)
Rsource bit in 50
Xleg in out channel
Rload out 0 50

.control
set num_threads=1
tran 0.5p 7n
wrdata pulse.txt v(out)
meas tran chan_peak max v(out)
meas tran chan_peak_at max_at v(out)
let post_at = chan_peak_at + 62.5p
meas tran chan_post find v(out) at=$&post_at
let chan_ratio = chan_post / chan_peak
let chan_peak_ps = chan_peak_at * 1e12
echo "channel_peak_v = $&chan_peak"
echo "channel_peak_ps = $&chan_peak_ps"
echo "channel_h1_h0 = $&chan_ratio"
.endc

.end
