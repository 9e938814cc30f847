* pomelo-dac bench: main amp inputs joined (no probe there)
vjinp AINP GP 0
vjinn AINN GN 0
