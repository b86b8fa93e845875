* cards of the model reader tests

.model reader_card.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6
* a comment line inside the card
+ vth0 = {reader_base + 0.1} ; trailing comment
+ toxe = '4.148e-9 * reader_ratio'  u0 = 0.03 $ dollar comment
+ xl = {reader_base * -1e-8}
.model reader_card.1 pmos level = 54 vth0 = -0.4
