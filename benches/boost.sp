* pomelo-dac boost: booster loops and the main loop's crossover in both ranges, code 512
.include $ROOT/benches/common/supplies.sp
.include $ROOT/benches/common/buffers.sp
.include $ROOT/benches/common/code_dc.sp
.include $ROOT/benches/common/loop_build.sp
.include $ROOT/benches/common/join_out.sp
.include $ROOT/benches/common/kick_loop.sp
.param code=512 rhi=1
* main loop probe (return side GP/GN, forward side AINP/AINN)
vprp AINP GP dc 0 ac 0
vprn AINN GN dc 0 ac 0
iprp 0 GP dc 0 ac 0
iprn 0 GN dc 0 ac 0
* booster_p loop probe (return side BPO, forward side BPG)
vpbp BPG1 BPO1 dc 0 ac 0
vpbn BPG2 BPO2 dc 0 ac 0
ipbp 0 BPO1 dc 0 ac 0
ipbn 0 BPO2 dc 0 ac 0
* booster_n loop probe (return side BNO, forward side BNG)
vnbp BNG1 BNO1 dc 0 ac 0
vnbn BNG2 BNO2 dc 0 ac 0
inbp 0 BNO1 dc 0 ac 0
inbn 0 BNO2 dc 0 ac 0
* each booster's common-mode loop probe (return side: its CM amplifier's output CMO; forward side: CMI)
vpcm BPCMI BPCMO dc 0 ac 0
ipcm 0 BPCMO dc 0 ac 0
vncm BNCMI BNCMO dc 0 ac 0
incm 0 BNCMO dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set satamp = xamp
op
set kickfile = op_hi
.include $ROOT/benches/common/kick_write_loop.sp
set satfile = sat_op_hi
.include $ROOT/benches/common/sat_write.sp
* -- main loop, high range: voltage run (ac1) and current run (ac2)
alter @vprp[acmag]=0.5
alter @vprn[acmag]=0.5
alter @vprn[acphase]=180
ac dec 50 0.01 2g
let va = v(ainp)-v(ainn)
let vn = v(gp)-v(gn)
let vo = v(aoutp)-v(aoutn)
alter @vprp[acmag]=0
alter @vprn[acmag]=0
alter @iprp[acmag]=0.5
alter @iprn[acmag]=0.5
alter @iprn[acphase]=180
ac dec 50 0.01 2g
let ia = -(i(vprp)-i(vprn))
alter @iprp[acmag]=0
alter @iprn[acmag]=0
* -- main loop, low range (ac3, ac4)
alterparam rhi=0
reset
op
set kickfile = op_lo
.include $ROOT/benches/common/kick_write_loop.sp
set satfile = sat_op_lo
.include $ROOT/benches/common/sat_write.sp
alter @vprp[acmag]=0.5
alter @vprn[acmag]=0.5
alter @vprn[acphase]=180
ac dec 50 0.01 2g
let va = v(ainp)-v(ainn)
let vn = v(gp)-v(gn)
alter @vprp[acmag]=0
alter @vprn[acmag]=0
alter @iprp[acmag]=0.5
alter @iprn[acmag]=0.5
alter @iprn[acphase]=180
ac dec 50 0.01 2g
let ia = -(i(vprp)-i(vprn))
alter @iprp[acmag]=0
alter @iprn[acmag]=0
* -- each range's point proved by its kicked transient (tran1 low, tran2 high)
tran 1n 0.7u
set kickfile = kick_lo
.include $ROOT/benches/common/kick_write_loop.sp
alterparam rhi=1
reset
op
* -- booster_p loop (ac5, ac6)
alter @vpbp[acmag]=0.5
alter @vpbn[acmag]=0.5
alter @vpbn[acphase]=180
ac dec 50 0.01 2g
let va = v(bpg1)-v(bpg2)
let vn = v(bpo1)-v(bpo2)
alter @vpbp[acmag]=0
alter @vpbn[acmag]=0
alter @ipbp[acmag]=0.5
alter @ipbn[acmag]=0.5
alter @ipbn[acphase]=180
ac dec 50 0.01 2g
let ia = -(i(vpbp)-i(vpbn))
alter @ipbp[acmag]=0
alter @ipbn[acmag]=0
* -- booster_n loop (ac7, ac8)
alter @vnbp[acmag]=0.5
alter @vnbn[acmag]=0.5
alter @vnbn[acphase]=180
ac dec 50 0.01 2g
let va = v(bng1)-v(bng2)
let vn = v(bno1)-v(bno2)
alter @vnbp[acmag]=0
alter @vnbn[acmag]=0
alter @inbp[acmag]=0.5
alter @inbn[acmag]=0.5
alter @inbn[acphase]=180
ac dec 50 0.01 2g
let ia = -(i(vnbp)-i(vnbn))
alter @inbp[acmag]=0
alter @inbn[acmag]=0
* -- booster_p common-mode loop (ac9, ac10)
alter @vpcm[acmag]=1
ac dec 50 0.01 2g
let va = v(bpcmi)
let vn = v(bpcmo)
alter @vpcm[acmag]=0
alter @ipcm[acmag]=1
ac dec 50 0.01 2g
let ia = -i(vpcm)
alter @ipcm[acmag]=0
* -- booster_n common-mode loop (ac11, ac12)
alter @vncm[acmag]=1
ac dec 50 0.01 2g
let va = v(bncmi)
let vn = v(bncmo)
alter @vncm[acmag]=0
alter @incm[acmag]=1
ac dec 50 0.01 2g
let ia = -i(vncm)
* -- write every run's vectors against the common frequency scale
let re_hi_va = real(ac1.va)
let im_hi_va = imag(ac1.va)
let re_hi_vn = real(ac1.vn)
let im_hi_vn = imag(ac1.vn)
let re_hi_vo = real(ac1.vo)
let im_hi_vo = imag(ac1.vo)
let re_hi_ia = real(ac2.ia)
let im_hi_ia = imag(ac2.ia)
let re_lo_va = real(ac3.va)
let im_lo_va = imag(ac3.va)
let re_lo_vn = real(ac3.vn)
let im_lo_vn = imag(ac3.vn)
let re_lo_ia = real(ac4.ia)
let im_lo_ia = imag(ac4.ia)
let re_bp_va = real(ac5.va)
let im_bp_va = imag(ac5.va)
let re_bp_vn = real(ac5.vn)
let im_bp_vn = imag(ac5.vn)
let re_bp_ia = real(ac6.ia)
let im_bp_ia = imag(ac6.ia)
let re_bn_va = real(ac7.va)
let im_bn_va = imag(ac7.va)
let re_bn_vn = real(ac7.vn)
let im_bn_vn = imag(ac7.vn)
let re_bn_ia = real(ac8.ia)
let im_bn_ia = imag(ac8.ia)
let re_pc_va = real(ac9.va)
let im_pc_va = imag(ac9.va)
let re_pc_vn = real(ac9.vn)
let im_pc_vn = imag(ac9.vn)
let re_pc_ia = real(ac10.ia)
let im_pc_ia = imag(ac10.ia)
let re_nc_va = real(ac11.va)
let im_nc_va = imag(ac11.va)
let re_nc_vn = real(ac11.vn)
let im_nc_vn = imag(ac11.vn)
let re_nc_ia = real(ia)
let im_nc_ia = imag(ia)
wrdata boost.dat re_hi_va im_hi_va re_hi_vn im_hi_vn re_hi_vo im_hi_vo re_hi_ia im_hi_ia re_lo_va im_lo_va re_lo_vn im_lo_vn re_lo_ia im_lo_ia re_bp_va im_bp_va re_bp_vn im_bp_vn re_bp_ia im_bp_ia re_bn_va im_bn_va re_bn_vn im_bn_vn re_bn_ia im_bn_ia re_pc_va im_pc_va re_pc_vn im_pc_vn re_pc_ia im_pc_ia re_nc_va im_nc_va re_nc_vn im_nc_vn re_nc_ia im_nc_ia
tran 1n 0.7u
set kickfile = kick_hi
.include $ROOT/benches/common/kick_write_loop.sp
.endc
.end
