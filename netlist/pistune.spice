* pistune macro: trimmed 200 MHz inverter rm-c bandpass

.subckt pistune vdd vss vref inp inn voutp voutn
+ fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 qcode4 qcode3 qcode2 qcode1 qcode0

xcore inp inn outp outn vcn vcp vc vq vss biquad
xcrail vc cfb cfb cgate cgate pbias nbias vdd vss core_rail
xfdac fcode5 fcode4 fcode3 fcode2 fcode1 fcode0 vcn vcp vc pbias nbias vdd vss freq_dac
xqdac qcode4 qcode3 qcode2 qcode1 qcode0 qset qga qga qgb qgb vc vdd vss q_dac
xrail vref qset fb fb gtap gtap vq ibuf vdd vss q_rail
xbuf outp outn voutp voutn ibuf shp shp shn shn vdd vss out_buffer

.ends pistune
