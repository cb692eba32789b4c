* Supply current at trim and ptrim code 16
.include client.sp
.include ../cells/bias_top.sp

.param code=16
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* supplies
* The clients of all ten outputs hang on their own source, so vsup carries
* the IP's current alone, the PTAT core and distp included.
vsup vsupf 0 pwl(0 0 10u {vdd})
rsup vsupf vdd 1
vcl vcl 0 {vdd}

* pins through their drivers' resistance
etr0 tr0d 0 vdd 0 {bit0}
etr1 tr1d 0 vdd 0 {bit1}
etr2 tr2d 0 vdd 0 {bit2}
etr3 tr3d 0 vdd 0 {bit3}
etr4 tr4d 0 vdd 0 {bit4}
rtr0 tr0d trim0 1k
rtr1 tr1d trim1 1k
rtr2 tr2d trim2 1k
rtr3 tr3d trim3 1k
rtr4 tr4d trim4 1k
rptr0 tr0d ptrim0 1k
rptr1 tr1d ptrim1 1k
rptr2 tr2d ptrim2 1k
rptr3 tr3d ptrim3 1k
rptr4 tr4d ptrim4 1k
rtest test 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k

* tester idles on the pad
vpad padf 0 0.8
rpad padf pad 100
cpad pad 0 2p

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ test sel0 sel1 sel2 sel3 out0 out1 out2 out3 out4 out5 out6 out7 ptat0 ptat1 pad bias_top

* clients
xcl0 out0 vcl client
xcl1 out1 vcl client
xcl2 out2 vcl client
xcl3 out3 vcl client
xcl4 out4 vcl client
xcl5 out5 vcl client
xcl6 out6 vcl client
xcl7 out7 vcl client
xclp0 ptat0 vcl client
xclp1 ptat1 vcl client

.tran 20n 40u
.meas tran isup avg i(vsup) from=30u to=40u
.meas tran core_ua param='-isup*1e6'
.end
