* Stand-in pocket junction
* The kit's card needs parameters that only its corner library defines, so
* the bench tests use this small card. The reverse current is under 1 pA.
.model hipla_pocket d (js=1.5e-17 jsw=7.4e-18 n=1.08 cj=3.8e-16 mj=0.34 pb=0.59 cjsw=3.7e-16 mjsw=0.23 php=0.53)
