* The cells of bench pass
* cpldo_pass, extracted by Magic
.subckt cpldo_pass VIN NG VOUT VSS
X0 VOUT__label1xt9 NG__label2xt74 VIN__label0xt125 VOUT__label1xt3 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 VIN__label0xt122 NG__label2xt77 VOUT__label1xt178 VOUT__label1xt65 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 VOUT__label1xt111 NG__label2xt152 VIN__label0xt47 VOUT__label1xt110 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 VIN__label0xt66 NG__label2xt133 VOUT__label1xt126 VOUT__label1xt51 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
Rw6 NG NG__label2xn203 9.27711
Rw11 NG NG__label2xn103 9.11091
Rw265 NG__label2xn174 NG__label2xt27 1339.75
Rw267 NG__label2xn174 NG__label2xn176 0.127615
Rw271 NG__label2xn176 NG__label2xt74 669.811
Rw361 NG__label2xn203 NG__label2xn207 0.451054
Rw370 NG__label2xn207 NG__label2xn211 0.451054
Rw378 NG__label2xn211 NG__label2xn215 0.451054
Rw386 NG__label2xn215 NG__label2xn219 0.451054
Rw394 NG__label2xn219 NG__label2xn223 0.451054
Rw395 NG__label2xn219 NG__label2xt27 2680.37
Rw402 NG__label2xn223 NG__label2xn227 0.451054
Rw410 NG__label2xn227 NG__label2xn231 0.451054
Rw418 NG__label2xn231 NG__label2xn235 0.451054
Rw426 NG__label2xn235 NG__label2xn239 0.451054
Rw434 NG__label2xn239 NG__label2xn243 0.451054
Rw438 NG__label2xn243 NG__label2xt5 893.257
Rw483 NG__label2xt27 NG__label2xt77 1.40652e+07
Rw574 NG__label2xn66 NG__label2xt133 669.811
Rw575 NG__label2xn66 NG__label2xt184 1339.75
Rw697 NG__label2xn103 NG__label2xn107 0.451054
Rw709 NG__label2xn107 NG__label2xn111 0.451054
Rw717 NG__label2xn111 NG__label2xn115 0.451054
Rw718 NG__label2xn111 NG__label2xt184 2680.37
Rw725 NG__label2xn115 NG__label2xn119 0.451054
Rw726 NG__label2xn115 NG__label2xt180 2680.37
Rw733 NG__label2xn119 NG__label2xn123 0.451054
Rw741 NG__label2xn123 NG__label2xn127 0.451054
Rw749 NG__label2xn127 NG__label2xn131 0.451054
Rw757 NG__label2xn131 NG__label2xn135 0.451054
Rw765 NG__label2xn135 NG__label2xn139 0.451054
Rw775 NG__label2xn139 NG__label2xn145 0.67696
Rw779 NG__label2xn145 NG__label2xt152 670.149
Rw862 NG__label2xt130 NG__label2xt180 1.40652e+07
Rw908 VOUT VOUT__label1xn4923 0.535712
Rw909 VOUT VOUT__label1xn8670 0.98809
Rw910 VOUT VOUT__label1xn4973 0.171661
Rw912 VOUT VOUT__label1xn6222 0.316619
Rw1047 VOUT__label1xn6222 VOUT__label1xn6318 0.092052
Rw1054 VOUT__label1xn6318 VOUT__label1xn6414 0.092052
Rw1061 VOUT__label1xn6414 VOUT__label1xn6510 0.092052
Rw1068 VOUT__label1xn6510 VOUT__label1xn6606 0.092052
Rw1075 VOUT__label1xn6606 VOUT__label1xn6702 0.092052
Rw1081 VOUT__label1xn6702 VOUT__label1xt178 17.0344
Rw1082 VOUT__label1xn6702 VOUT__label1xn6798 0.092052
Rw1087 VOUT__label1xn6798 VOUT__label1xt9 17.0344
Rw1156 VOUT__label1xn4973 VOUT__label1xn5069 0.092052
Rw1163 VOUT__label1xn5069 VOUT__label1xn5165 0.092052
Rw1170 VOUT__label1xn5165 VOUT__label1xn5261 0.092052
Rw1179 VOUT__label1xn5261 VOUT__label1xt126 34.1606
Rw1262 VOUT__label1xn3724 VOUT__label1xn4923 0.0794679
Rw1266 VOUT__label1xn3724 VOUT__label1xn3820 0.092052
Rw1273 VOUT__label1xn3820 VOUT__label1xn3916 0.092052
Rw1280 VOUT__label1xn3916 VOUT__label1xn4012 0.092052
Rw1287 VOUT__label1xn4012 VOUT__label1xn4108 0.092052
Rw1294 VOUT__label1xn4108 VOUT__label1xn4204 0.092052
Rw1301 VOUT__label1xn4204 VOUT__label1xn4300 0.092052
Rw1308 VOUT__label1xn4300 VOUT__label1xn4396 0.092052
Rw1315 VOUT__label1xn4396 VOUT__label1xn4492 0.092052
Rw1322 VOUT__label1xn4492 VOUT__label1xn4588 0.092052
Rw1329 VOUT__label1xn4588 VOUT__label1xn4684 0.092052
Rw1336 VOUT__label1xn4684 VOUT__label1xn4780 0.092052
Rw1343 VOUT__label1xn4780 VOUT__label1xt111 17.2091
Rw1373 VOUT__label1xn235 VOUT__label1xn246 1710.32
Rw1388 VOUT__label1xn235 VOUT__label1xt51 1.9029e+06
Rw1393 VOUT__label1xn235 VOUT__label1xn8670 240.514
Rw1450 VOUT__label1xn246 VOUT__label1xt65 2163.85
Rw1466 VOUT__label1xn246 VOUT__label1xt3 944.743
Rw1473 VOUT__label1xn246 VOUT__label1xn280 3.26209
Rw1541 VOUT__label1xn280 VOUT__label1xt110 482.092
Rw3780 VIN VIN__label0xn6716 0.342355
Rw3784 VIN VIN__label0xn5515 0.19567
Rw3788 VIN VIN__label0xn7917 1.84822
Rw3865 VIN__label0xn7821 VIN__label0xn7917 0.092052
Rw3873 VIN__label0xn7917 VIN__label0xt47 17.0345
Rw3886 VIN__label0xn7792 VIN__label0xn7821 1.3133
Rw3933 VIN__label0xn5948 VIN__label0xn5994 7.64698
Rw3934 VIN__label0xn5948 VIN__label0xn6044 0.092052
Rw3937 VIN__label0xn6044 VIN__label0xt66 34.1607
Rw3941 VIN__label0xn6044 VIN__label0xn6140 0.092052
Rw3948 VIN__label0xn6140 VIN__label0xn6236 0.092052
Rw3955 VIN__label0xn6236 VIN__label0xn6332 0.092052
Rw3962 VIN__label0xn6332 VIN__label0xn6428 0.092052
Rw3969 VIN__label0xn6428 VIN__label0xn6524 0.092052
Rw3976 VIN__label0xn6524 VIN__label0xn6620 0.092052
Rw3983 VIN__label0xn6620 VIN__label0xn6716 0.092052
Rw4058 VIN__label0xn4939 VIN__label0xt122 17.0345
Rw4060 VIN__label0xn4939 VIN__label0xn5035 0.092052
Rw4064 VIN__label0xn5035 VIN__label0xt125 34.1607
Rw4067 VIN__label0xn5035 VIN__label0xn5131 0.092052
Rw4074 VIN__label0xn5131 VIN__label0xn5227 0.092052
Rw4081 VIN__label0xn5227 VIN__label0xn5323 0.092052
Rw4088 VIN__label0xn5323 VIN__label0xn5419 0.092052
Rw4095 VIN__label0xn5419 VIN__label0xn5515 0.092052
Cw6 NG__label2xt130 VIN__label0xn5994 2.44836e-14
Cw7 NG__label2xt130 VOUT__label1xn4923 4.469e-14
Cw8 NG__label2xt130 VSS 5.42508e-16
Cw9 NG__label2xt5 VIN__label0xn7792 2.44836e-14
Cw10 NG__label2xt5 VOUT__label1xn8670 4.469e-14
Cw11 NG__label2xt5 VSS 5.42508e-16
.ends cpldo_pass
