# ORFS gcd on sky130hs with the kit's cells only (make orfs-baseline:
# ORFS's own designs/sky130hs/gcd/config.mk, unchanged).  Read by
# orfs/report.tcl for reports/orfs.md.  Figures from ORFS's 6_report.json.
set orfs_baseline {
    wns_ns -1.04401
    tns_ns -36.5394
    power_w 0.00642446
    area_um2 5351.44
    instances 544
    period_ns 1.4
}
