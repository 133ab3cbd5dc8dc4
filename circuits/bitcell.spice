* diet-sense bit cell: coupling and tunnelling pMOS capacitors on a floating gate, thick-oxide readout
.subckt bitcell cg tg rwl rbl fg sl vss
* coupling capacitor, gate area 16.9x Ct so FG follows CG in write
xcc cg fg cg cg sky130_fd_pr__pfet_01v8 w=1.26 l=0.84 ad=0.37 as=0.37 pd=3.1 ps=3.1
* tunnelling capacitor at minimum gate area, tunnelling current scales with it
xct tg fg tg tg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
* readout at twice minimum width for Ion at fs and 0 C; wider loses program window to its inverted gate
xmr mid fg sl vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.12 pd=2.26 ps=1.13
* read select, sees only VDD but shares the readout's diffusion
xms rbl rwl mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.4 ps=0.7
.ends bitcell
