* Matched differential resistor
rsp ep inp 50
rsn en inn 50
rload inp inn 100
vtp ep 0 dc 0 ac 1
vtn en 0 dc 0 ac 0
.control
set wr_vecnames
set wr_singlescale
ac lin 11 2.4e9 2.5e9
wrdata side_p.txt v(inp) v(inn) i(vtp) i(vtn)
alter vtp acmag=0
alter vtn acmag=1
ac lin 11 2.4e9 2.5e9
wrdata side_n.txt v(inp) v(inn) i(vtp) i(vtn)
.endc
.end
