.subckt hwp_chopper VDD VSS CHOPP CHOPN INP INN OUTP OUTN C1I C1O C2I C2O

* virtual-ground side, CHOPP low
xs1ip C1I CHOPN INP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ about 150 Ohm at ss_cold, 4.5 ns with Cint
xs2in C2I CHOPN INN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ matched to xs1ip

* virtual-ground side, CHOPP high
xs1in C1I CHOPP INN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ matched to xs1ip
xs2ip C2I CHOPP INP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ matched to xs1ip

* output side, CHOPP low
xs1onn C1O CHOPN OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ transmission gate nmos; both halves are weak near VDD/2 at 1.62 V
xs1onp C1O CHOPP OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ transmission gate pmos, twice the nmos width for mobility
xs2opn C2O CHOPN OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ matched to xs1onn
xs2opp C2O CHOPP OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ matched to xs1onp

* output side, CHOPP high
xs1opn C1O CHOPP OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ matched to xs1onn
xs1opp C1O CHOPN OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ matched to xs1onp
xs2onn C2O CHOPP OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ matched to xs1onn
xs2onp C2O CHOPN OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ matched to xs1onp

* estimated wire loads
cw_c1i C1I VSS 5f
cw_c2i C2I VSS 5f
cw_c1o C1O VSS 5f
cw_c2o C2O VSS 5f
cw_chopp CHOPP VSS 10f
cw_chopn CHOPN VSS 10f

.ends hwp_chopper
