* ring with source-degenerated isum diode and tails, flat as Magic extracts it
.subckt ring vdd vss isum outp outn
X0 vdd stage2n outn vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X1 x3_tailp isum a_100_n40# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X2 a_107_n43# isum x3_tailp vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X3 stage2p stage1p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X4 a_114_n46# isum isum vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X5 x2_tailn isum a_121_n49# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X6 a_128_n52# isum x1_tailn vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X7 vdd stage1n stage2n vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X8 a_135_n55# isum isum vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X9 x3_tailn isum a_142_n58# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X10 vdd stage2p stage2n vdd sky130_fd_pr__pfet_01v8 ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.2
X11 stage2p stage2n x2_tailp vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.3
X12 x2_tailp isum a_149_n61# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X13 stage1p outp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.2
X14 outn stage2n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=0.77 ps=5.78 w=5.5 l=0.2
X15 outn stage2n x3_tailn vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.3
X16 isum isum a_156_n64# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X17 vdd stage1p stage1n vdd sky130_fd_pr__pfet_01v8 ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.2
X18 outp stage2p vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X19 a_163_n67# isum x1_tailp vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X20 a_170_n70# isum x2_tailn vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X21 a_177_n73# isum x2_tailp vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X22 a_184_n76# isum x3_tailn vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X23 stage2n stage1n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=0.77 ps=5.78 w=5.5 l=0.2
X24 x1_tailn isum a_191_n79# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X25 outp outn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.2
X26 x2_tailn stage2p stage2n vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.3
X27 stage2n stage1n x2_tailn vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.3
X28 vdd stage2n outn vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.2
X29 stage1n outn vdd vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=0.77 ps=5.78 w=5.5 l=0.2
X30 stage1n outn x1_tailn vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.3
X31 x3_tailp stage2p outp vss sky130_fd_pr__nfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.3
X32 x2_tailn isum a_198_n82# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X33 a_205_n85# isum x3_tailp vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X34 vdd stage2p outp vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=0.77 ps=5.78 w=5.5 l=0.2
X35 x1_tailn stage1p stage1n vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.3
X36 x3_tailn stage2n outn vss sky130_fd_pr__nfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.3
X37 stage1p outp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X38 outp stage2p x3_tailp vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.3
X39 x3_tailn isum a_212_n88# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X40 vdd outn stage1n vdd sky130_fd_pr__pfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.2
X41 vdd stage1p stage2p vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=0.77 ps=5.78 w=5.5 l=0.2
X42 x2_tailp stage1p stage2p vss sky130_fd_pr__nfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.3
X43 x2_tailp isum a_219_n91# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X44 x2_tailn stage1n stage2n vss sky130_fd_pr__nfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.3
X45 isum isum a_226_n94# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X46 stage2p stage1p x2_tailp vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.3
X47 stage1p stage1n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.2
X48 vdd outn stage1n vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.2
X49 a_233_n97# isum isum vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X50 x1_tailp isum a_240_n100# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X51 outp stage2p vdd vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.2
X52 x1_tailp outp stage1p vss sky130_fd_pr__nfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.3
X53 vdd outp stage1p vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=0.77 ps=5.78 w=5.5 l=0.2
X54 stage2p stage1p vdd vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.2
X55 outp outn x3_tailp vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.3
X56 a_247_n103# isum x1_tailn vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X57 stage2p stage2n vdd vdd sky130_fd_pr__pfet_01v8 ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.2
X58 vdd stage1n stage2n vdd sky130_fd_pr__pfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.2
X59 x1_tailp isum a_254_n106# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X60 a_261_n109# isum x2_tailn vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X61 x3_tailp isum a_268_n112# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X62 a_275_n115# isum x1_tailp vss sky130_fd_pr__nfet_01v8 ad=2.28 pd=16.57 as=1.12 ps=8.28 w=8 l=1
X63 x1_tailn isum a_282_n118# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X64 a_289_n121# isum x2_tailp vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X65 x1_tailn outn stage1n vss sky130_fd_pr__nfet_01v8 ad=1.5675 pd=11.57 as=0.77 ps=5.78 w=5.5 l=0.3
X66 x3_tailn outp outn vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.3
X67 isum isum a_296_n124# vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=2.28 ps=16.57 w=8 l=1
X68 a_303_n127# isum x3_tailn vss sky130_fd_pr__nfet_01v8 ad=1.12 pd=8.28 as=1.12 ps=8.28 w=8 l=1
X69 vdd outp outn vdd sky130_fd_pr__pfet_01v8 ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.2
X70 stage1p outp x1_tailp vss sky130_fd_pr__nfet_01v8 ad=0.77 pd=5.78 as=1.5675 ps=11.57 w=5.5 l=0.3
X71 stage1p stage1n x1_tailp vss sky130_fd_pr__nfet_01v8 ad=0.4275 pd=3.57 as=0.4275 ps=3.57 w=1.5 l=0.3
Cw0 isum outn 1.1781e-16
Cw1 isum outp 1.1724e-16
Cw2 isum stage1n 1.178e-16
Cw3 isum stage1p 1.568e-16
Cw4 isum stage2n 1.7862e-16
Cw5 isum stage2p 1.173e-16
Cw6 isum vss 2.99646e-14
Cw7 isum x1_tailn 2.69697e-15
Cw8 isum x1_tailp 2.72436e-15
Cw9 isum x2_tailn 2.69697e-15
Cw10 isum x2_tailp 2.69692e-15
Cw11 isum x3_tailn 2.6568e-15
Cw12 isum x3_tailp 2.69692e-15
Cw13 outn outp 1.12681e-15
Cw14 outn stage1n 1.15463e-15
Cw15 outn stage1p 3.601e-16
Cw16 outn stage2n 1.23956e-15
Cw17 outn stage2p 1.44182e-15
Cw18 outn vdd 4.91915e-15
Cw19 outn vss 2.01171e-15
Cw20 outn x1_tailn 3.3114e-16
Cw21 outn x2_tailp 1.387e-17
Cw22 outn x3_tailn 2.09109e-15
Cw23 outn x3_tailp 6.007e-17
Cw24 outp stage1n 1.9707e-15
Cw25 outp stage1p 1.49385e-15
Cw26 outp stage2n 2.02916e-15
Cw27 outp stage2p 1.11825e-15
Cw28 outp vdd 4.57466e-15
Cw29 outp vss 1.96934e-15
Cw30 outp x1_tailp 3.3182e-16
Cw31 outp x2_tailn 3.55e-18
Cw32 outp x2_tailp 1.18e-18
Cw33 outp x3_tailn 5.991e-17
Cw34 outp x3_tailp 2.09176e-15
Cw35 stage1n stage1p 9.5558e-16
Cw36 stage1n stage2n 9.2294e-16
Cw37 stage1n stage2p 1.11904e-15
Cw38 stage1n vdd 4.64008e-15
Cw39 stage1n vss 1.71729e-15
Cw40 stage1n x1_tailn 2.09149e-15
Cw41 stage1n x1_tailp 5.987e-17
Cw42 stage1n x2_tailn 3.3138e-16
Cw43 stage1n x2_tailp 3.3e-18
Cw44 stage1n x3_tailp 1.359e-17
Cw45 stage1p stage2n 1.3174e-16
Cw46 stage1p stage2p 7.9952e-16
Cw47 stage1p vdd 4.57468e-15
Cw48 stage1p vss 1.92118e-15
Cw49 stage1p x1_tailn 7.861e-17
Cw50 stage1p x1_tailp 2.0926e-15
Cw51 stage1p x2_tailp 3.3289e-16
Cw52 stage2n stage2p 8.11e-16
Cw53 stage2n vdd 4.54835e-15
Cw54 stage2n vss 2.0352e-15
Cw55 stage2n x2_tailn 2.09361e-15
Cw56 stage2n x2_tailp 6.026e-17
Cw57 stage2n x3_tailn 3.3276e-16
Cw58 stage2n x3_tailp 5.42e-18
Cw59 stage2p vdd 4.56397e-15
Cw60 stage2p vss 1.53483e-15
Cw61 stage2p x1_tailn 2.76e-18
Cw62 stage2p x2_tailn 7.376e-17
Cw63 stage2p x2_tailp 2.09106e-15
Cw64 stage2p x3_tailp 3.3121e-16
Cw65 vdd vss 4.77433e-14
Cw66 vdd x1_tailn 4.92e-18
Cw67 vdd x1_tailp 4.92e-18
Cw68 vdd x2_tailn 4.92e-18
Cw69 vdd x2_tailp 4.92e-18
Cw70 vdd x3_tailn 4.92e-18
Cw71 vdd x3_tailp 4.92e-18
Cw72 vss x1_tailn 3.16988e-15
Cw73 vss x1_tailp 3.33242e-15
Cw74 vss x2_tailn 3.16988e-15
Cw75 vss x2_tailp 3.16988e-15
Cw76 vss x3_tailn 3.37713e-15
Cw77 vss x3_tailp 3.16988e-15
Cw78 x1_tailn x1_tailp 1.8457e-16
Cw79 x1_tailn x2_tailp 1.4153e-16
Cw80 x2_tailn x2_tailp 1.8457e-16
Cw81 x2_tailn x3_tailp 1.4153e-16
Cw82 x3_tailn x3_tailp 1.8457e-16
X100 a_100_n40# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X101 a_107_n43# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X102 a_114_n46# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X103 a_121_n49# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X104 a_128_n52# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X105 a_135_n55# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X106 a_142_n58# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X107 a_149_n61# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X108 a_156_n64# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X109 a_163_n67# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X110 a_170_n70# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X111 a_177_n73# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X112 a_184_n76# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X113 a_191_n79# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X114 a_198_n82# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X115 a_205_n85# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X116 a_212_n88# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X117 a_219_n91# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X118 a_226_n94# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X119 a_233_n97# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X120 a_240_n100# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X121 a_247_n103# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X122 a_254_n106# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X123 a_261_n109# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X124 a_268_n112# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X125 a_275_n115# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X126 a_282_n118# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X127 a_289_n121# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X128 a_296_n124# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
X129 a_303_n127# vss vss sky130_fd_pr__res_high_po_0p35 l=3.3
.ends ring
