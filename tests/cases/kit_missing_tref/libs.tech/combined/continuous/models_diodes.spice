* Diode models whose pocket card has no tref

*  Isolated p-well to deep n-well diode
.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1

Dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint area = {area} pj = {perim}


.model diodeint d 
+ level = 3
+ tlevc = 1
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ rs = {900*1e-12}
+ eg = 1.17
+ xti = 3.0

.ends sky130_fd_pr__model__parasitic__diode_pw2dn
