* Crystal and board
* Bench parts, never in ip/: the specification's worst-case crystal and its package and board.

* Board: pins to ground, pin to pin, crystal shunt
.subckt xtal_board XIN XOUT
Cpin1 XIN 0 1.5p
Cpin2 XOUT 0 1.5p
Cpkg XIN XOUT 0.2p
C0 XIN XOUT 3p
.ends xtal_board

* Motional arm, rm and the preload current ilm as parameters
* Lm gives 24 MHz at the load of trim code 32 (model/pierce.py)
.subckt xtal_motional XIN XOUT rm=60 ilm=0
Lm XIN mid 8.801416m ic={ilm}
Cm mid cm 5f
Rm cm XOUT {rm}
.ends xtal_motional
