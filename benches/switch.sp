Switch arrays: on-resistance and off current of zpg_hdr_4 and zpg_ftr_4

* Port order: SLEEP or SLEEP_B, VPWR, VGND, KAPWR, KAGND, VPB, VNB

* Header on: 50 mV from KAPWR to VPWR, SLEEP at 0
Xheader_on header_on_sleep header_on_vpwr 0 header_on_kapwr 0 header_on_vpb 0 zpg_hdr_4
Vheader_on_sleep header_on_sleep 0 0
Vheader_on_kapwr header_on_kapwr 0 {vdd}
Vheader_on_vpwr header_on_vpwr 0 {vdd - 0.05}
Vheader_on_vpb header_on_vpb 0 {vdd}

* Header off: VDD from KAPWR to VPWR, SLEEP at VDD
Xheader_off header_off_sleep header_off_vpwr 0 header_off_kapwr 0 header_off_vpb 0 zpg_hdr_4
Vheader_off_sleep header_off_sleep 0 {vdd}
Vheader_off_kapwr header_off_kapwr 0 {vdd}
Vheader_off_vpwr header_off_vpwr 0 0
Vheader_off_vpb header_off_vpb 0 {vdd}

* Footer on: 50 mV from VGND to KAGND, SLEEP_B at VDD
Xfooter_on footer_on_sleep footer_on_vpwr footer_on_vgnd footer_on_vpwr 0 footer_on_vpwr 0 zpg_ftr_4
Vfooter_on_sleep footer_on_sleep 0 {vdd}
Vfooter_on_vpwr footer_on_vpwr 0 {vdd}
Vfooter_on_vgnd footer_on_vgnd 0 0.05

* Footer off: VDD from VGND to KAGND, SLEEP_B at 0
Xfooter_off footer_off_sleep footer_off_vpwr footer_off_vgnd footer_off_vpwr 0 footer_off_vpwr 0 zpg_ftr_4
Vfooter_off_sleep footer_off_sleep 0 0
Vfooter_off_vpwr footer_off_vpwr 0 {vdd}
Vfooter_off_vgnd footer_off_vgnd 0 {vdd}

.control
op
let header_ron_ohm = 0.05 / abs(i(vheader_on_vpwr))
let footer_ron_ohm = 0.05 / abs(i(vfooter_on_vgnd))
let header_off_na = abs(i(vheader_off_vpwr)) * 1e9
let footer_off_na = abs(i(vfooter_off_vgnd)) * 1e9
print header_ron_ohm footer_ron_ohm header_off_na footer_off_na
.endc
.end
