* IWAKE disabled leakage bench
.include "spice/iwake.spice"

.param tstop=60u

* harvester
vsupply source 0 {vdd}
rsource source vin 200

* clock keeps running while disabled
vclock clocksource 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock clocksource clk 1k

* enable held low
venable enablesource 0 0
renable enablesource en 1k

xdut vin 0 clk en vout ready iwake
cload vout 0 20p

* lone clock buffer on its own feed, for its share
vbuffer buffersource 0 {vdd}
rbuffer buffersource buffervin 200
vclock_buffer bufferclocksource 0 pulse(0 {vdd} 0 10n 10n 240n 500n)
rclock_buffer bufferclocksource bufferclk 1k
venable_buffer bufferenablesource 0 0
renable_buffer bufferenablesource bufferen 1k
xbuffer buffervin 0 bufferclk bufferen bufferph1 bufferph2 iwake_clkbuf
cbufferph1 bufferph1 0 40p
cbufferph2 bufferph2 0 40p

.save v(vin) i(vsupply) i(vbuffer) i(vclock) i(venable)
.tran 5n {tstop} 0 20n

.control
set wr_vecnames
set wr_singlescale
run
wrdata leakage.txt v(vin) i(vsupply) i(vbuffer) i(vclock) i(venable)
.endc
.end
