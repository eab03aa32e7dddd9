* fill_3v3: supply current of each fill cell, which holds no device
vfill_1 vpwr_1 0 {vdd}
xfill_1 0 0 vpwr_1 vpwr_1 uctox_hv__fill_1
vfill_2 vpwr_2 0 {vdd}
xfill_2 0 0 vpwr_2 vpwr_2 uctox_hv__fill_2
vfill_3 vpwr_3 0 {vdd}
xfill_3 0 0 vpwr_3 vpwr_3 uctox_hv__fill_3
vfill_4 vpwr_4 0 {vdd}
xfill_4 0 0 vpwr_4 vpwr_4 uctox_hv__fill_4
vfill_8 vpwr_8 0 {vdd}
xfill_8 0 0 vpwr_8 vpwr_8 uctox_hv__fill_8
.control
op
let fill_1_pa = -i(vfill_1)*1e12
let fill_2_pa = -i(vfill_2)*1e12
let fill_3_pa = -i(vfill_3)*1e12
let fill_4_pa = -i(vfill_4)*1e12
let fill_8_pa = -i(vfill_8)*1e12
print fill_1_pa fill_2_pa fill_3_pa fill_4_pa fill_8_pa
quit
.endc
.end
