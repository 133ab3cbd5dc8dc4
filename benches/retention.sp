retention: floating-gate capacitance and oxide charges of one bit cell in standby, against the stored level
.include ../circuits/bitcell.spice

* STANDBY
* CG, TG, SL, the word line and the bitline at VSS. FG is held by a source, so the AC current into it gives the
* total FG capacitance through the kit's C-V of Cc, Ct, Mr and Ms at each level, and the operating point under it
* gives the gate charge and overlap capacitance of Cc and Ct.
xcell 0 0 0 0 fg 0 0 bitcell
vfg fg 0 dc 0 ac 1

.control
set num_threads=1
let omega = 2 * pi * 1e3
foreach temperature 0 27 70
  option temp=$temperature
  let k = 0
  while k le 72
    let level = -0.5 + 0.025 * k
    alter vfg dc = $&level
    ac lin 1 1e3 1e3
    let c_total = abs(imag(i(vfg))) / omega
    let qg_cc = @m.xcell.xcc.msky130_fd_pr__pfet_01v8[qg]
    let cgso_cc = @m.xcell.xcc.msky130_fd_pr__pfet_01v8[cgso]
    let cgdo_cc = @m.xcell.xcc.msky130_fd_pr__pfet_01v8[cgdo]
    let qg_ct = @m.xcell.xct.msky130_fd_pr__pfet_01v8[qg]
    let cgso_ct = @m.xcell.xct.msky130_fd_pr__pfet_01v8[cgso]
    let cgdo_ct = @m.xcell.xct.msky130_fd_pr__pfet_01v8[cgdo]
    echo "point $temperature $&level $&c_total $&qg_cc $&cgso_cc $&cgdo_cc $&qg_ct $&cgso_ct $&cgdo_ct"
    destroy all
    let k = k + 1
  end
end

* OVERLAP PARAMETERS
echo "device Cc"
showmod m.xcell.xcc.msky130_fd_pr__pfet_01v8 : toxe epsrox cgso cgsl cf dwc
echo "device Ct"
showmod m.xcell.xct.msky130_fd_pr__pfet_01v8 : toxe epsrox cgso cgsl cf dwc
.endc
.end
