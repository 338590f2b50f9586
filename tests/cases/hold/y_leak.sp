Node Y of ep_tspc_dff holding a 1 with CLK high, for the hand hold
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.temp @TEMP@
.option gmin=1e-15

* supply, with CLK high on vdd
vvdd vdd 0 @VDD@

* discharge path of Y
* XMN2 has its gate on X, held at 0 V by XMN1, and XMN3 is on.
vstack stack 0 dc @VDD@ ac 1
XMN2 stack 0 n2 0 sky130_fd_pr__nfet_g5v0d10v5 @MN2@
XMN3 n2 vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN3@

* other devices on Y, each on its own source
* XMP3 is off with its gate on CLK. QI and N3 stay at 0 V while Y is high.
vmp3 mp3 0 dc @VDD@ ac 1
XMP3 mp3 vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 @MP3@
vmp4 mp4 0 dc @VDD@ ac 1
XMP4 0 mp4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 @MP4@
vmn5 mn5 0 dc @VDD@ ac 1
XMN5 0 mn5 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN5@

* stage 3 and the output inverter with CLK high
vlevel level 0 @VDD@
XMP4S qi level vdd vdd sky130_fd_pr__pfet_g5v0d10v5 @MP4@
XMN4S qi vdd n3 0 sky130_fd_pr__nfet_g5v0d10v5 @MN4@
XMN5S n3 level 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN5@
XMP5S q qi vdd vdd sky130_fd_pr__pfet_g5v0d10v5 @MP5@
XMN6S q qi 0 0 sky130_fd_pr__nfet_g5v0d10v5 @MN6@

.control
set num_threads = 1

* find the Y at which Q leaves its rail
dc vlevel 0 @VDD@ 1m
meas dc end when v(q)=@LEAVE@ rise=1
let end_v = end
print end_v

* measure current and capacitance at each level of Y
foreach level @LEVELS@
    alter vstack dc = $level
    alter vmp3 dc = $level
    alter vmp4 dc = $level
    alter vmn5 dc = $level
    op
    let stack_pa = -i(vstack) * 1e12
    let mp3_pa = -i(vmp3) * 1e12
    let gates_pa = -(i(vmp4) + i(vmn5)) * 1e12
    echo "current $level $&stack_pa $&mp3_pa $&gates_pa"
    ac lin 1 1meg 1meg
    let stack_ff = -imag(i(vstack)) / (2 * pi * 1e6) * 1e15
    let mp3_ff = -imag(i(vmp3)) / (2 * pi * 1e6) * 1e15
    let gates_ff = -imag(i(vmp4) + i(vmn5)) / (2 * pi * 1e6) * 1e15
    echo "capacitance $level $&stack_ff $&mp3_ff $&gates_ff"
end
.endc
.end
