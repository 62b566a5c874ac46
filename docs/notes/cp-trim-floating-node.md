# Charge pump: trimmed-off groups left a node floating

**What failed.** The first pump trimmed by holding a group's mirror gates at the rail. With the
group's switch also off (the down units while the pump pumps up, say), the node between the
mirror and the switch sat between two devices that were both hard off. At -40 C (ss and ff) the
leakage that defines it is so small that ngspice's DC operating point and DC sweeps failed
("Timestep too small", gmin and source stepping both failing) at trim codes with groups off;
at trim 15 (no group off) the same sweeps converged.

**Fix.** A one-fin clamp in each trimmed group (nmos to vss on the down side, gate trimb; pmos
to vdd on the up side, gate trim) holds that node at its rail while the group is off. It is off
and costs only its diffusion while the group is on. The static sweeps of bench `pump` then
converge at every corner and temperature.

**Since then.** The pump was cut again as a current-steering pump of 23 devices with its trim in the reference (spice/pasco_cp.sp); this note is of the first cut, whose trim groups sat at the output.
