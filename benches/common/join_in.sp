* amp inputs joined
vjinp AINP GP 0
vjinn AINN GN 0
