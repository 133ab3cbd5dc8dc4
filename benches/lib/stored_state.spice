* Stored charge of the whole array in standby, CG, TG and SL at 0 and the supplies settled
* Levels left by the datasheet pulses at VPP 5.0 V after ten writes of every data history (cell_window), worst over the
* five corners: the lowest erased level (ff) and the highest programmed level (ss, where SL is lifted by only 1.4 V)
.param fg_erased=0.990 fg_programmed=0.135

* row 0 0xffff
.ic v(xdut.xc0.fg0)={fg_erased} v(xdut.xc1.fg0)={fg_erased} v(xdut.xc2.fg0)={fg_erased} v(xdut.xc3.fg0)={fg_erased} v(xdut.xc4.fg0)={fg_erased} v(xdut.xc5.fg0)={fg_erased} v(xdut.xc6.fg0)={fg_erased} v(xdut.xc7.fg0)={fg_erased}
.ic v(xdut.xc8.fg0)={fg_erased} v(xdut.xc9.fg0)={fg_erased} v(xdut.xc10.fg0)={fg_erased} v(xdut.xc11.fg0)={fg_erased} v(xdut.xc12.fg0)={fg_erased} v(xdut.xc13.fg0)={fg_erased} v(xdut.xc14.fg0)={fg_erased} v(xdut.xc15.fg0)={fg_erased}
* row 1 0x0000
.ic v(xdut.xc0.fg1)={fg_programmed} v(xdut.xc1.fg1)={fg_programmed} v(xdut.xc2.fg1)={fg_programmed} v(xdut.xc3.fg1)={fg_programmed} v(xdut.xc4.fg1)={fg_programmed} v(xdut.xc5.fg1)={fg_programmed} v(xdut.xc6.fg1)={fg_programmed} v(xdut.xc7.fg1)={fg_programmed}
.ic v(xdut.xc8.fg1)={fg_programmed} v(xdut.xc9.fg1)={fg_programmed} v(xdut.xc10.fg1)={fg_programmed} v(xdut.xc11.fg1)={fg_programmed} v(xdut.xc12.fg1)={fg_programmed} v(xdut.xc13.fg1)={fg_programmed} v(xdut.xc14.fg1)={fg_programmed} v(xdut.xc15.fg1)={fg_programmed}
* row 2 0xffff
.ic v(xdut.xc0.fg2)={fg_erased} v(xdut.xc1.fg2)={fg_erased} v(xdut.xc2.fg2)={fg_erased} v(xdut.xc3.fg2)={fg_erased} v(xdut.xc4.fg2)={fg_erased} v(xdut.xc5.fg2)={fg_erased} v(xdut.xc6.fg2)={fg_erased} v(xdut.xc7.fg2)={fg_erased}
.ic v(xdut.xc8.fg2)={fg_erased} v(xdut.xc9.fg2)={fg_erased} v(xdut.xc10.fg2)={fg_erased} v(xdut.xc11.fg2)={fg_erased} v(xdut.xc12.fg2)={fg_erased} v(xdut.xc13.fg2)={fg_erased} v(xdut.xc14.fg2)={fg_erased} v(xdut.xc15.fg2)={fg_erased}
* row 3 0x0000
.ic v(xdut.xc0.fg3)={fg_programmed} v(xdut.xc1.fg3)={fg_programmed} v(xdut.xc2.fg3)={fg_programmed} v(xdut.xc3.fg3)={fg_programmed} v(xdut.xc4.fg3)={fg_programmed} v(xdut.xc5.fg3)={fg_programmed} v(xdut.xc6.fg3)={fg_programmed} v(xdut.xc7.fg3)={fg_programmed}
.ic v(xdut.xc8.fg3)={fg_programmed} v(xdut.xc9.fg3)={fg_programmed} v(xdut.xc10.fg3)={fg_programmed} v(xdut.xc11.fg3)={fg_programmed} v(xdut.xc12.fg3)={fg_programmed} v(xdut.xc13.fg3)={fg_programmed} v(xdut.xc14.fg3)={fg_programmed} v(xdut.xc15.fg3)={fg_programmed}
* row 4 0x0000
.ic v(xdut.xc0.fg4)={fg_programmed} v(xdut.xc1.fg4)={fg_programmed} v(xdut.xc2.fg4)={fg_programmed} v(xdut.xc3.fg4)={fg_programmed} v(xdut.xc4.fg4)={fg_programmed} v(xdut.xc5.fg4)={fg_programmed} v(xdut.xc6.fg4)={fg_programmed} v(xdut.xc7.fg4)={fg_programmed}
.ic v(xdut.xc8.fg4)={fg_programmed} v(xdut.xc9.fg4)={fg_programmed} v(xdut.xc10.fg4)={fg_programmed} v(xdut.xc11.fg4)={fg_programmed} v(xdut.xc12.fg4)={fg_programmed} v(xdut.xc13.fg4)={fg_programmed} v(xdut.xc14.fg4)={fg_programmed} v(xdut.xc15.fg4)={fg_programmed}
* row 5 0xaaaa
.ic v(xdut.xc0.fg5)={fg_programmed} v(xdut.xc1.fg5)={fg_erased} v(xdut.xc2.fg5)={fg_programmed} v(xdut.xc3.fg5)={fg_erased} v(xdut.xc4.fg5)={fg_programmed} v(xdut.xc5.fg5)={fg_erased} v(xdut.xc6.fg5)={fg_programmed} v(xdut.xc7.fg5)={fg_erased}
.ic v(xdut.xc8.fg5)={fg_programmed} v(xdut.xc9.fg5)={fg_erased} v(xdut.xc10.fg5)={fg_programmed} v(xdut.xc11.fg5)={fg_erased} v(xdut.xc12.fg5)={fg_programmed} v(xdut.xc13.fg5)={fg_erased} v(xdut.xc14.fg5)={fg_programmed} v(xdut.xc15.fg5)={fg_erased}
* row 6 0xffff
.ic v(xdut.xc0.fg6)={fg_erased} v(xdut.xc1.fg6)={fg_erased} v(xdut.xc2.fg6)={fg_erased} v(xdut.xc3.fg6)={fg_erased} v(xdut.xc4.fg6)={fg_erased} v(xdut.xc5.fg6)={fg_erased} v(xdut.xc6.fg6)={fg_erased} v(xdut.xc7.fg6)={fg_erased}
.ic v(xdut.xc8.fg6)={fg_erased} v(xdut.xc9.fg6)={fg_erased} v(xdut.xc10.fg6)={fg_erased} v(xdut.xc11.fg6)={fg_erased} v(xdut.xc12.fg6)={fg_erased} v(xdut.xc13.fg6)={fg_erased} v(xdut.xc14.fg6)={fg_erased} v(xdut.xc15.fg6)={fg_erased}
* row 7 0x0000
.ic v(xdut.xc0.fg7)={fg_programmed} v(xdut.xc1.fg7)={fg_programmed} v(xdut.xc2.fg7)={fg_programmed} v(xdut.xc3.fg7)={fg_programmed} v(xdut.xc4.fg7)={fg_programmed} v(xdut.xc5.fg7)={fg_programmed} v(xdut.xc6.fg7)={fg_programmed} v(xdut.xc7.fg7)={fg_programmed}
.ic v(xdut.xc8.fg7)={fg_programmed} v(xdut.xc9.fg7)={fg_programmed} v(xdut.xc10.fg7)={fg_programmed} v(xdut.xc11.fg7)={fg_programmed} v(xdut.xc12.fg7)={fg_programmed} v(xdut.xc13.fg7)={fg_programmed} v(xdut.xc14.fg7)={fg_programmed} v(xdut.xc15.fg7)={fg_programmed}
* row 8 0xffff
.ic v(xdut.xc0.fg8)={fg_erased} v(xdut.xc1.fg8)={fg_erased} v(xdut.xc2.fg8)={fg_erased} v(xdut.xc3.fg8)={fg_erased} v(xdut.xc4.fg8)={fg_erased} v(xdut.xc5.fg8)={fg_erased} v(xdut.xc6.fg8)={fg_erased} v(xdut.xc7.fg8)={fg_erased}
.ic v(xdut.xc8.fg8)={fg_erased} v(xdut.xc9.fg8)={fg_erased} v(xdut.xc10.fg8)={fg_erased} v(xdut.xc11.fg8)={fg_erased} v(xdut.xc12.fg8)={fg_erased} v(xdut.xc13.fg8)={fg_erased} v(xdut.xc14.fg8)={fg_erased} v(xdut.xc15.fg8)={fg_erased}
* row 9 0x3c96
.ic v(xdut.xc0.fg9)={fg_programmed} v(xdut.xc1.fg9)={fg_erased} v(xdut.xc2.fg9)={fg_erased} v(xdut.xc3.fg9)={fg_programmed} v(xdut.xc4.fg9)={fg_erased} v(xdut.xc5.fg9)={fg_programmed} v(xdut.xc6.fg9)={fg_programmed} v(xdut.xc7.fg9)={fg_erased}
.ic v(xdut.xc8.fg9)={fg_programmed} v(xdut.xc9.fg9)={fg_programmed} v(xdut.xc10.fg9)={fg_erased} v(xdut.xc11.fg9)={fg_erased} v(xdut.xc12.fg9)={fg_erased} v(xdut.xc13.fg9)={fg_erased} v(xdut.xc14.fg9)={fg_programmed} v(xdut.xc15.fg9)={fg_programmed}
* row 10 0xffff
.ic v(xdut.xc0.fg10)={fg_erased} v(xdut.xc1.fg10)={fg_erased} v(xdut.xc2.fg10)={fg_erased} v(xdut.xc3.fg10)={fg_erased} v(xdut.xc4.fg10)={fg_erased} v(xdut.xc5.fg10)={fg_erased} v(xdut.xc6.fg10)={fg_erased} v(xdut.xc7.fg10)={fg_erased}
.ic v(xdut.xc8.fg10)={fg_erased} v(xdut.xc9.fg10)={fg_erased} v(xdut.xc10.fg10)={fg_erased} v(xdut.xc11.fg10)={fg_erased} v(xdut.xc12.fg10)={fg_erased} v(xdut.xc13.fg10)={fg_erased} v(xdut.xc14.fg10)={fg_erased} v(xdut.xc15.fg10)={fg_erased}
* row 11 0x0000
.ic v(xdut.xc0.fg11)={fg_programmed} v(xdut.xc1.fg11)={fg_programmed} v(xdut.xc2.fg11)={fg_programmed} v(xdut.xc3.fg11)={fg_programmed} v(xdut.xc4.fg11)={fg_programmed} v(xdut.xc5.fg11)={fg_programmed} v(xdut.xc6.fg11)={fg_programmed} v(xdut.xc7.fg11)={fg_programmed}
.ic v(xdut.xc8.fg11)={fg_programmed} v(xdut.xc9.fg11)={fg_programmed} v(xdut.xc10.fg11)={fg_programmed} v(xdut.xc11.fg11)={fg_programmed} v(xdut.xc12.fg11)={fg_programmed} v(xdut.xc13.fg11)={fg_programmed} v(xdut.xc14.fg11)={fg_programmed} v(xdut.xc15.fg11)={fg_programmed}
* row 12 0xffff
.ic v(xdut.xc0.fg12)={fg_erased} v(xdut.xc1.fg12)={fg_erased} v(xdut.xc2.fg12)={fg_erased} v(xdut.xc3.fg12)={fg_erased} v(xdut.xc4.fg12)={fg_erased} v(xdut.xc5.fg12)={fg_erased} v(xdut.xc6.fg12)={fg_erased} v(xdut.xc7.fg12)={fg_erased}
.ic v(xdut.xc8.fg12)={fg_erased} v(xdut.xc9.fg12)={fg_erased} v(xdut.xc10.fg12)={fg_erased} v(xdut.xc11.fg12)={fg_erased} v(xdut.xc12.fg12)={fg_erased} v(xdut.xc13.fg12)={fg_erased} v(xdut.xc14.fg12)={fg_erased} v(xdut.xc15.fg12)={fg_erased}
* row 13 0x0000
.ic v(xdut.xc0.fg13)={fg_programmed} v(xdut.xc1.fg13)={fg_programmed} v(xdut.xc2.fg13)={fg_programmed} v(xdut.xc3.fg13)={fg_programmed} v(xdut.xc4.fg13)={fg_programmed} v(xdut.xc5.fg13)={fg_programmed} v(xdut.xc6.fg13)={fg_programmed} v(xdut.xc7.fg13)={fg_programmed}
.ic v(xdut.xc8.fg13)={fg_programmed} v(xdut.xc9.fg13)={fg_programmed} v(xdut.xc10.fg13)={fg_programmed} v(xdut.xc11.fg13)={fg_programmed} v(xdut.xc12.fg13)={fg_programmed} v(xdut.xc13.fg13)={fg_programmed} v(xdut.xc14.fg13)={fg_programmed} v(xdut.xc15.fg13)={fg_programmed}
* row 14 0xffff
.ic v(xdut.xc0.fg14)={fg_erased} v(xdut.xc1.fg14)={fg_erased} v(xdut.xc2.fg14)={fg_erased} v(xdut.xc3.fg14)={fg_erased} v(xdut.xc4.fg14)={fg_erased} v(xdut.xc5.fg14)={fg_erased} v(xdut.xc6.fg14)={fg_erased} v(xdut.xc7.fg14)={fg_erased}
.ic v(xdut.xc8.fg14)={fg_erased} v(xdut.xc9.fg14)={fg_erased} v(xdut.xc10.fg14)={fg_erased} v(xdut.xc11.fg14)={fg_erased} v(xdut.xc12.fg14)={fg_erased} v(xdut.xc13.fg14)={fg_erased} v(xdut.xc14.fg14)={fg_erased} v(xdut.xc15.fg14)={fg_erased}
* row 15 0x0000
.ic v(xdut.xc0.fg15)={fg_programmed} v(xdut.xc1.fg15)={fg_programmed} v(xdut.xc2.fg15)={fg_programmed} v(xdut.xc3.fg15)={fg_programmed} v(xdut.xc4.fg15)={fg_programmed} v(xdut.xc5.fg15)={fg_programmed} v(xdut.xc6.fg15)={fg_programmed} v(xdut.xc7.fg15)={fg_programmed}
.ic v(xdut.xc8.fg15)={fg_programmed} v(xdut.xc9.fg15)={fg_programmed} v(xdut.xc10.fg15)={fg_programmed} v(xdut.xc11.fg15)={fg_programmed} v(xdut.xc12.fg15)={fg_programmed} v(xdut.xc13.fg15)={fg_programmed} v(xdut.xc14.fg15)={fg_programmed} v(xdut.xc15.fg15)={fg_programmed}
