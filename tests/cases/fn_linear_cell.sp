fowler-nordheim known answer: one floating gate on linear capacitors
.param area=0.063e-12 vw=5.0 tpulse=10m
.model fnt fn_tunnel area={area}
cc cg fg 8.7f
ct tg fg 0.55f
nt fg tg fnt
* erase pulse: CG low, TG at the programming voltage, 1 us edges
vcg cg 0 0
vtg tg 0 pwl(0 0 10u 0 11u {vw} {tpulse} {vw})
.ic v(fg)=0
.option chgtol=1e-18 abstol=1e-16 reltol=1e-5 EXTRA_OPTIONS
.control
pre_osdi OSDI_PATH
set num_threads=1
tran 0.2u TSTOP 0 2u
wrdata OUT_PATH v(fg) v(tg)
.endc
.end
