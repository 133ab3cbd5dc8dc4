* Tunnelling is a bench model, so it is attached here and never drawn
.model fnt fn_tunnel area=0.063e-12

.subckt tunnel_column vdd vss sl tg csel cseln sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
xcolumn vdd vss sl tg csel cseln sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15 column
ntunnel0 fg0 tg fnt
ntunnel1 fg1 tg fnt
ntunnel2 fg2 tg fnt
ntunnel3 fg3 tg fnt
ntunnel4 fg4 tg fnt
ntunnel5 fg5 tg fnt
ntunnel6 fg6 tg fnt
ntunnel7 fg7 tg fnt
ntunnel8 fg8 tg fnt
ntunnel9 fg9 tg fnt
ntunnel10 fg10 tg fnt
ntunnel11 fg11 tg fnt
ntunnel12 fg12 tg fnt
ntunnel13 fg13 tg fnt
ntunnel14 fg14 tg fnt
ntunnel15 fg15 tg fnt
.ends tunnel_column
