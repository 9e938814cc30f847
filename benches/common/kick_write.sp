let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
wrdata $kickfile vod vcm x1 x2 bpg1 bpg2 bng1 bng2
