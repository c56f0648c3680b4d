* ==========================================================
* core.spice  Drawn core: one input stage and master replica
* ==========================================================
.include ffgm_in.spice
.include gm_replica.spice

.subckt core vdd vss inp inn ia ib ntail vcm pbias nbias pdn pdp vfb vref
xstage   vdd vss inp inn ia ib ntail vcm s1 s2 s3 s4 ra rb pg nr ffgm_stage
xreplica vdd vss ntail vcm pbias nbias pdn pdp vfb vref gm_replica
.ends core
