* a card with a name that nothing defines

.model reader_unknown.0 nmos level = 54
+ vth0 = {reader_nowhere + 1}
