* ==========================================================
* core.spice  Drawn core: one input stage and master replica
* ==========================================================
.include ffgm_in.spice
.include gm_replica.spice

.subckt core vdd vss inp inn ia ib ntail vcm pbias nbias pdn pdp vfb vref
xstage   vdd vss inp inn ia ib ntail vcm ffgm_in
xreplica vdd vss ntail vcm pbias nbias pdn pdp vfb vref gm_replica
.ends core
