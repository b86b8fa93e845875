* lumped load on the rc output
c1 out 0 10f
