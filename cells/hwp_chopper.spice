.subckt hwp_chopper VDD VSS CHOPP CHOPN INP INN OUTP OUTN C1I C1O C2I C2O

* Each switch is drawn as four fingers; the plate (C1I, C1O, C2I, C2O) takes the two inner diffusions and
* the other node the two ends and the centre. Capacitor 2's switches mirror capacitor 1's about the centre line.

* virtual-ground side, CHOPP low
xs1ip C1I CHOPN INP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28     $ about 150 Ohm at ss_cold, 4.5 ns with Cint
xs2in C2I CHOPN INN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28     $ matched to xs1ip

* virtual-ground side, CHOPP high
xs1in C1I CHOPP INN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28     $ matched to xs1ip
xs2ip C2I CHOPP INP VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28     $ matched to xs1ip

* output side, CHOPP low
xs1onn C1O CHOPN OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28       $ transmission gate nmos; both halves are weak near VDD/2 at 1.62 V
xs1onp C1O CHOPP OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16    $ transmission gate pmos, twice the nmos width for mobility
xs2opn C2O CHOPN OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28       $ matched to xs1onn
xs2opp C2O CHOPP OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16    $ matched to xs1onp

* output side, CHOPP high
xs1opn C1O CHOPP OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28       $ matched to xs1onn
xs1opp C1O CHOPN OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16    $ matched to xs1onp
xs2onn C2O CHOPP OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.55 as=1.6 pd=11.24 ps=11.28       $ matched to xs1onn
xs2onp C2O CHOPN OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16    $ matched to xs1onp

.ends hwp_chopper
