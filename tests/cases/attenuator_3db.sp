* Differential 3 dB attenuator
* T pads for 50 ohm with k = sqrt(2): series 8.5786 ohm, shunt 141.42 ohm
.temp 16.85
rsp ep inp 50
rsn en inn 50
ra1 inp mp 8.5786
ra2 mp outp 8.5786
ra3 mp 0 141.42
rb1 inn mn 8.5786
rb2 mn outn 8.5786
rb3 mn 0 141.42
vtp ep 0 dc 0 ac 1
vtn en 0 dc 0 ac 0
.control
set wr_vecnames
set wr_singlescale
ac lin 5 2.4e9 2.48e9
wrdata side_p.txt v(outp) v(outn)
alter vtp acmag=0
alter vtn acmag=1
ac lin 5 2.4e9 2.48e9
wrdata side_n.txt v(outp) v(outn)
alter vtn acmag=0
alter vtp acmag=1
noise v(outp,outn) vtp lin 5 2.4e9 2.48e9
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
