* REFERENCE BRANCHES
* Separate instances, so each draws its own mismatch. They come after every device of the cells run, so the trip
* inverter and the cells draw here exactly what they drew there. The decision node is held low, so both feedback
* switches stay on, and SBL sits at the trip point.
.subckt reference_branch vdd force readsyn pre_n
xsense vdd 0 sbl pre_n readsyn dout sense_amp
vsbl force sbl 0
vdecision xsense.decision 0 0
cdout dout 0 10f
.ends reference_branch
rreadsyn high readsyn 1k
xref0 vdd force readsyn pre_n reference_branch
xref1 vdd force readsyn pre_n reference_branch
xref2 vdd force readsyn pre_n reference_branch
xref3 vdd force readsyn pre_n reference_branch
xref4 vdd force readsyn pre_n reference_branch
xref5 vdd force readsyn pre_n reference_branch
xref6 vdd force readsyn pre_n reference_branch
xref7 vdd force readsyn pre_n reference_branch
xref8 vdd force readsyn pre_n reference_branch
xref9 vdd force readsyn pre_n reference_branch
xref10 vdd force readsyn pre_n reference_branch
xref11 vdd force readsyn pre_n reference_branch
xref12 vdd force readsyn pre_n reference_branch
xref13 vdd force readsyn pre_n reference_branch
xref14 vdd force readsyn pre_n reference_branch
xref15 vdd force readsyn pre_n reference_branch
xref16 vdd force readsyn pre_n reference_branch
xref17 vdd force readsyn pre_n reference_branch
xref18 vdd force readsyn pre_n reference_branch
xref19 vdd force readsyn pre_n reference_branch
xref20 vdd force readsyn pre_n reference_branch
xref21 vdd force readsyn pre_n reference_branch
xref22 vdd force readsyn pre_n reference_branch
xref23 vdd force readsyn pre_n reference_branch
xref24 vdd force readsyn pre_n reference_branch
xref25 vdd force readsyn pre_n reference_branch
xref26 vdd force readsyn pre_n reference_branch
xref27 vdd force readsyn pre_n reference_branch
xref28 vdd force readsyn pre_n reference_branch
xref29 vdd force readsyn pre_n reference_branch
xref30 vdd force readsyn pre_n reference_branch
xref31 vdd force readsyn pre_n reference_branch
xref32 vdd force readsyn pre_n reference_branch
xref33 vdd force readsyn pre_n reference_branch
xref34 vdd force readsyn pre_n reference_branch
xref35 vdd force readsyn pre_n reference_branch
xref36 vdd force readsyn pre_n reference_branch
xref37 vdd force readsyn pre_n reference_branch
xref38 vdd force readsyn pre_n reference_branch
xref39 vdd force readsyn pre_n reference_branch
xref40 vdd force readsyn pre_n reference_branch
xref41 vdd force readsyn pre_n reference_branch
xref42 vdd force readsyn pre_n reference_branch
xref43 vdd force readsyn pre_n reference_branch
xref44 vdd force readsyn pre_n reference_branch
xref45 vdd force readsyn pre_n reference_branch
xref46 vdd force readsyn pre_n reference_branch
xref47 vdd force readsyn pre_n reference_branch
xref48 vdd force readsyn pre_n reference_branch
xref49 vdd force readsyn pre_n reference_branch

* Every floating gate needs a DC path for the operating point. At 1e15 ohm it moves no current that is measured here.
.option rshunt=1e15

.control
set num_threads=1
op

* REFERENCE CURRENTS
let iref = vector(50)
let i = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
  let iref[i] = -i(v.xref{$b}.vsbl)
  let i = i + 1
end
if vecmin(iref) <= 0
  echo "a reference current was not measured"
  quit 1
end

* The trip inverter must have drawn the same mismatch as in the cells run.
let trip_v = v(trip)
let trip_cells = v(result_trip)
if abs(trip_v - trip_cells) > 1e-4
  echo "the trip point differs from the cells run, so the mismatch draws do not line up"
  quit 1
end

* RATIOS
let ion_na = v(result_ion)
let leak_total_pa = v(result_leak)
let iref_na = 1e9 * vecmax(iref)
let iref_min_na = 1e9 * vecmin(iref)
let ratio_on = ion_na / iref_na
let ratio_off = 1000 * iref_min_na / leak_total_pa
let sense_ratio = ratio_on
if ratio_off < ratio_on
  let sense_ratio = ratio_off
end
print sense_ratio ratio_on ratio_off iref_na iref_min_na
.endc
.end
