* pomelo-dac bench: main amp outputs joined (no probe there)
vjoutp AOUTP OUTP 0
vjoutn AOUTN OUTN 0
