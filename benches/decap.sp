* decap: capacitance a site that each decap cell puts across the supply, from a 1 MHz AC current
vdecap_4 vpwr_4 0 dc {vdd} ac 1
xdecap_4 0 0 vpwr_4 vpwr_4 uctox_hv__decap_4
vdecap_8 vpwr_8 0 dc {vdd} ac 1
xdecap_8 0 0 vpwr_8 vpwr_8 uctox_hv__decap_8
vdecap_12 vpwr_12 0 dc {vdd} ac 1
xdecap_12 0 0 vpwr_12 vpwr_12 uctox_hv__decap_12
.control
ac lin 1 1meg 1meg
let decap_4_ff_site = -imag(i(vdecap_4))/(2*pi*1e6)*1e15/4
let decap_8_ff_site = -imag(i(vdecap_8))/(2*pi*1e6)*1e15/8
let decap_12_ff_site = -imag(i(vdecap_12))/(2*pi*1e6)*1e15/12
print decap_4_ff_site decap_8_ff_site decap_12_ff_site
quit
.endc
.end
