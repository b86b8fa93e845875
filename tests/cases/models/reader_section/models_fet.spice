* wrappers of the model reader tests

.subckt reader_fet d g s b mult=1
+
.param l = 1 w = 1 nf = 1 nrd = {0.14/w}
+ swx_nrds = {361*nf/w+1489}
Mreader_fet d g s b reader_model l = {l} w = {w}
* + deltox = 0.3
+ nf = {nf} delvto = {reader_a*0.01/l}
.model reader_model.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-5
+ vth0 = {0.25*reader_a} rsh = {swx_nrds}
.model reader_model.1 nmos
+ level = 54 lmin = 1e-6 lmax = 2e-5 wmin = 4.2e-7 wmax = 1e-5
+ vth0 = 0.45 rsh = {swx_nrds}
.ends reader_fet

.subckt reader_no_transistor d g s b
.model reader_lonely.0 nmos level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-5
.ends reader_no_transistor

.subckt reader_no_cards d g s b
Mreader_no_cards d g s b reader_absent l = 1 w = 1
.model reader_other.0 nmos level = 54 lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-5
.ends reader_no_cards

.subckt reader_open d g s b
Mreader_open d g s b reader_model l = 1 w = 1
