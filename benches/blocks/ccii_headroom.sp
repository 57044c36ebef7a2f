CCII headroom over the swing
.include ../../cells/ccii_n.spice
.include ../../cells/ccii_p.spice

* supply and bias units
vsup vdd 0 {vdd}
vmid vmid 0 0.6
ibn vdd nbias 10u
xmbn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp pbias 0 10u
xmbp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* U1 swings vmid +-130 mV on y and x, and its z follows n2 at 1.8 times that
vsweep ys 0 0.6
eyn yn 0 vol='0.6 + 0.5*(v(ys) - 0.6)'
ezn zn 0 vol='0.6 + 0.9*(v(ys) - 0.6)'
xun yn xn xn zn vdd 0 nbias pbias ccii_n
r1 xn vmid 5.95k

* U2 has y and z both on n2, over the full 0.35 to 0.85 V
xup ys xp xp ys vdd 0 nbias pbias ccii_p
r2 xp vmid 9k

.control
save @m.xun.xmbcn.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmbcn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmbcp.msky130_fd_pr__nfet_01v8[vds] @m.xun.xmbcp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xun.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmld.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmld.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmla.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmla.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmpx1.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpx1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpx2.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpx2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpx3.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpx3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpx4.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpx4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmcpx1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpx1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcpx2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpx2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcpx3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpx3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcpx4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpx4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcnx1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnx1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcnx2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnx2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcnx3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnx3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcnx4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnx4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnx1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnx1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnx2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnx2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnx3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnx3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnx4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnx4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmna1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmna1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmna2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcna1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcna1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcna2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcpa1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcpa2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmpa1.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpa1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpa2.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpa2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpb1.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpb1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmcpb1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcnb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmpz1.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpz1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpz2.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpz2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpz3.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpz3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmpz4.msky130_fd_pr__pfet_01v8[vds] @m.xun.xmpz4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xun.xmcpz1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpz1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcpz2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpz2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcpz3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpz3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcpz4.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xun.xmcpz4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xun.xmcnz1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnz1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcnz2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnz2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcnz3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnz3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmcnz4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmcnz4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnz1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnz1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnz2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnz2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnz3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnz3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xun.xmnz4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xun.xmnz4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xup.xmbcn.msky130_fd_pr__pfet_01v8[vds] @m.xup.xmbcn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xup.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xup.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xup.xmbcp.msky130_fd_pr__nfet_01v8[vds] @m.xup.xmbcp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xup.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xup.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xup.xmtail.msky130_fd_pr__pfet_01v8[vds] @m.xup.xmtail.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xup.xmy.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xup.xmy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xup.xmx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xup.xmx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xup.xmld.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xup.xmld.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xup.xmla.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xup.xmla.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xup.xmpx.msky130_fd_pr__pfet_01v8[vds] @m.xup.xmpx.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xup.xmcpx.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xup.xmcpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xup.xmcnx.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xup.xmcnx.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xup.xmnx.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xup.xmnx.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xup.xmpz.msky130_fd_pr__pfet_01v8[vds] @m.xup.xmpz.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xup.xmcpz.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xup.xmcpz.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xup.xmcnz.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xup.xmcnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xup.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xup.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* sweep y over the swing
dc vsweep 0.35 0.85 0.01

* least vds - vdsat of every xun device
let worst_xun = 1
let margin = vecmin(abs(@m.xun.xmbcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmbcn.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mbcn_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mdcn_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmbcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xun.xmbcp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mbcp_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mdcp_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mtail_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_my_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mx_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmld.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmld.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mld_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmla.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmla.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mla_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpx1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpx1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mpx_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpx2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpx2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpx3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpx3.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpx4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpx4.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpx1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpx1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcpx_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpx2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpx2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpx3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpx3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpx4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpx4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnx1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnx1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcnx_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnx2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnx2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnx3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnx3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnx4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnx4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnx1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnx1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mnx_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnx2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnx2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnx3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnx3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnx4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnx4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmna1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmna1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mna_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmna2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcna1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcna1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcna_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcna2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcna2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpa1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcpa_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpa2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpa2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpa1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpa1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mpa_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpa2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpa2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpb1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mpb_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcpb_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnb1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcnb_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnb1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mnb_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpz1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpz1.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mpz_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpz2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpz2.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpz3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpz3.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmpz4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xun.xmpz4.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpz1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpz1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcpz_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpz2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpz2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpz3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpz3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcpz4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xun.xmcpz4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnz1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnz1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mcnz_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnz2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnz2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnz3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnz3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmcnz4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmcnz4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnz1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnz1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_n_mnz_mv = $&margin_mv"
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnz2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnz2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnz3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnz3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)
let margin = vecmin(abs(@m.xun.xmnz4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xun.xmnz4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
let worst_xun = min(worst_xun, margin)

* least vds - vdsat of every xup device
let worst_xup = 1
let margin = vecmin(abs(@m.xup.xmbcn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xup.xmbcn.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mbcn_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xup.xmdcn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mdcn_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmbcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xup.xmbcp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mbcp_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup.xmdcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mdcp_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xup.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mtail_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup.xmy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_my_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup.xmx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mx_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmld.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xup.xmld.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mld_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmla.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xup.xmla.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mla_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmpx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xup.xmpx.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mpx_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmcpx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup.xmcpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mcpx_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmcnx.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xup.xmcnx.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mcnx_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmnx.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xup.xmnx.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mnx_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmpz.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xup.xmpz.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mpz_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmcpz.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup.xmcpz.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mcpz_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmcnz.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xup.xmcnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mcnz_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)
let margin = vecmin(abs(@m.xup.xmnz.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xup.xmnz.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_mv = margin*1e3
echo "margin_p_mnz_mv = $&margin_mv"
let worst_xup = min(worst_xup, margin)

let worst_n = worst_xun*1e3
let worst_p = worst_xup*1e3
echo "least_margin_n_mv = $&worst_n"
echo "least_margin_p_mv = $&worst_p"
.endc
.end
