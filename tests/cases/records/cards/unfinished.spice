* cav_top at typical, fitted by `python3 -m cavlume.model`
.model cavlume_fit cavlume ratio=1.00003696 x10_gain=10.0008936 offset=3.94284401e-13 seg_high=99.9436971 seg_medium=9.9956951 seg_low=1.00008418 i_ret=5.03338009e-10 v_comp=1.0520332 idd_high=0 idd_medium=0 idd_low=0
