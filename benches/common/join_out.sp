* amp outputs joined
vjoutp AOUTP OUTP 0
vjoutn AOUTN OUTN 0
