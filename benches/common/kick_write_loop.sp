let vod = v(aoutp)-v(aoutn)
let vcm = (v(aoutp)+v(aoutn))/2
let x1 = v(xamp.xota.x1)
let x2 = v(xamp.xota.x2)
let bpg1 = v(bpg1)
let bpg2 = v(bpg2)
let bng1 = v(bng1)
let bng2 = v(bng2)
wrdata $kickfile vod vcm x1 x2 bpg1 bpg2 bng1 bng2
