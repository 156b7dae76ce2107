* Lumped inductors

* Magic extracts no inductance, so Lg, Ls and L1 stay lumped in every view.
.subckt inductor A B l=1n q=10
L1 A mid {l}
* series loss, from Q at 1.227 GHz
R1 mid B {2*3.14159265*1.227e9*l/q}
.ends inductor

* Ls with the board's own DC resistance
* A bond wire or package trace has far less resistance at DC than its Q-8 loss
* at f0. The loss above ls_rdc sits across 100 nH, 770 ohm at f0, so it acts
* at f0 and vanishes at DC. ls_rdc defaults to the whole Q-8 loss of 1.4 nH.
.param ls_rdc={2*3.14159265*1.227e9*1.4n/8}
.subckt inductor_ls A B l=1n q=10
L1 A mid {l}
Rdc mid split {ls_rdc}
* kept above zero, because ls_rdc at its default takes the whole loss
Rac split B {max(2*3.14159265*1.227e9*l/q - ls_rdc, 1u)}
Lac split B 100n
.ends inductor_ls
