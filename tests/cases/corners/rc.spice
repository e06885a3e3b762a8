* R/C corner test (tests/test_corners.tcl): a 15.60 um MIM unit (C1 as
* drawn) and an L = 799 um res_high_po_0p35 (R_bw_lim) at 27 C; the .lib line
* is put in front by the test
V1 a 0 dc 0 ac 1
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
V2 b 0 dc 0.1
XR1 b 0 0 sky130_fd_pr__res_high_po_0p35 L=799 mult=1 m=1
.control
set num_threads=1
op
let rres = abs(0.1/i(v2))
echo "r=$&rres" > rc.txt
ac lin 1 1meg 1meg
let ccap = abs(imag(i(v1)))/(2*3.14159265358979*1e6)
echo "c=$&ccap" >> rc.txt
quit
.endc
.end
