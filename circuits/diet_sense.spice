* diet-sense macro: 16x16 array with its tunnelling devices, drivers and sense amplifier
.include bitcell.spice
.include column.spice
.include tunnel_column.spice
.include row_driver.spice
.include column_driver.spice
.include sense_amp.spice
.include power_hold.spice

.subckt diet_sense vdd vss vpp mode1 mode0 a_row3 a_row2 a_row1 a_row0 col3 col2 col1 col0
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ pre_n readsyn rwl_en dout

* CONTROL
xhold vdd vss vpp mode1 mode0 erase program hold sl busy_n power_hold
* wire estimates: SL mesh across the array, busy_n along the row and column drivers
csl_wire sl vss 300f
cbusy_wire busy_n vss 30f

* ROWS
xrows vdd vss vpp a_row3 a_row2 a_row1 a_row0 erase program hold rwl_en
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 busy_n row_driver

* COLUMNS
xcolumns vdd vss vpp col3 col2 col1 col0 erase program hold
+ din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ tg15 tg14 tg13 tg12 tg11 tg10 tg9 tg8 tg7 tg6 tg5 tg4 tg3 tg2 tg1 tg0
+ csel15 csel14 csel13 csel12 csel11 csel10 csel9 csel8 csel7 csel6 csel5 csel4 csel3 csel2 csel1 csel0
+ cseln15 cseln14 cseln13 cseln12 cseln11 cseln10 cseln9 cseln8 cseln7 cseln6 cseln5 cseln4 cseln3 cseln2 cseln1 cseln0
+ busy_n column_driver

* ARRAY
xc0 vdd vss sl tg0 csel0 cseln0 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc1 vdd vss sl tg1 csel1 cseln1 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc2 vdd vss sl tg2 csel2 cseln2 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc3 vdd vss sl tg3 csel3 cseln3 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc4 vdd vss sl tg4 csel4 cseln4 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc5 vdd vss sl tg5 csel5 cseln5 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc6 vdd vss sl tg6 csel6 cseln6 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc7 vdd vss sl tg7 csel7 cseln7 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc8 vdd vss sl tg8 csel8 cseln8 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc9 vdd vss sl tg9 csel9 cseln9 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc10 vdd vss sl tg10 csel10 cseln10 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc11 vdd vss sl tg11 csel11 cseln11 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc12 vdd vss sl tg12 csel12 cseln12 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc13 vdd vss sl tg13 csel13 cseln13 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc14 vdd vss sl tg14 csel14 cseln14 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column
xc15 vdd vss sl tg15 csel15 cseln15 sbl
+ cg0 cg1 cg2 cg3 cg4 cg5 cg6 cg7 cg8 cg9 cg10 cg11 cg12 cg13 cg14 cg15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 tunnel_column

* SENSE
xsense vdd vss sbl pre_n readsyn dout sense_amp
* wire estimate: SBL run from the array edge to the sense amplifier
csbl_wire sbl vss 10f
.ends diet_sense
