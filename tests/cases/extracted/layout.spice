* cpldo_pass cut to two devices, extracted with the wiring as resistor and capacitor pieces
.subckt cpldo_pass VIN NG VOUT VSS
X0 VIN__label0xt12 NG__label2xt31 VOUT__label1xt8 VOUT__label1xt5 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 VOUT__label1xt17 NG__label2xt36 VIN__label0xt20 VOUT__label1xt9 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
Rw2 VIN VIN__label0xn4 0.21
Rw7 VIN__label0xn4 VIN__label0xt12 16.8
Rw9 VIN__label0xn4 VIN__label0xt20 33.5
Rw14 VOUT VOUT__label1xn3 0.35
Rw15 VOUT__label1xn3 VOUT__label1xt8 17.1
Rw18 VOUT__label1xn3 VOUT__label1xt17 34.2
Rw21 VOUT__label1xn3 VOUT__label1xt5 950
Rw22 VOUT__label1xt5 VOUT__label1xt9 2150
Rw26 NG NG__label2xn6 9.2
Rw27 NG__label2xn6 NG__label2xt31 670
Rw30 NG__label2xn6 NG__label2xt36 1340
Cw3 NG__label2xn6 VIN__label0xn4 2.4e-14
Cw4 NG__label2xn6 VOUT__label1xn3 4.5e-14
Cw5 NG__label2xn6 VSS 5.4e-16
.ends cpldo_pass
