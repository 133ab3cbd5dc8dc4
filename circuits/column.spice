.include bitcell.spice

.subckt column vdd vss sl tg csel cseln sbl cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13
+ cg14 cg15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15

* CELLS
x0 cg0 tg rwl0 rbl fg0 sl vss bitcell
x1 cg1 tg rwl1 rbl fg1 sl vss bitcell
x2 cg2 tg rwl2 rbl fg2 sl vss bitcell
x3 cg3 tg rwl3 rbl fg3 sl vss bitcell
x4 cg4 tg rwl4 rbl fg4 sl vss bitcell
x5 cg5 tg rwl5 rbl fg5 sl vss bitcell
x6 cg6 tg rwl6 rbl fg6 sl vss bitcell
x7 cg7 tg rwl7 rbl fg7 sl vss bitcell
x8 cg8 tg rwl8 rbl fg8 sl vss bitcell
x9 cg9 tg rwl9 rbl fg9 sl vss bitcell
x10 cg10 tg rwl10 rbl fg10 sl vss bitcell
x11 cg11 tg rwl11 rbl fg11 sl vss bitcell
x12 cg12 tg rwl12 rbl fg12 sl vss bitcell
x13 cg13 tg rwl13 rbl fg13 sl vss bitcell
x14 cg14 tg rwl14 rbl fg14 sl vss bitcell
x15 cg15 tg rwl15 rbl fg15 sl vss bitcell

* COLUMN SELECT
* both polarities, so SBL reaches the cell at 1.3 V without a threshold drop
xseln rbl csel sbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xselp rbl cseln sbl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends column
