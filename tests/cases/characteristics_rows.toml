# rows of the switching and fault tables, as a configuration lists them
[[spec]]
name = "transition_time"
figure = "prbs.transition_ps"
max = 300
unit = "ps"

[[spec]]
name = "transition_time_1g5"
figure = "prbs.transition_ps"
max = 200
unit = "ps"
at = {rate = 1.5e9}
stretch = true

[[spec]]
name = "propagation_delay"
figure = "prbs.delay_ps"
max = 1000
unit = "ps"

[[spec]]
name = "pulse_skew"
figure = "prbs.pulse_skew_ps"
max = 50
unit = "ps"

[[spec]]
name = "deterministic_jitter"
figure = "prbs.jitter_ps"
max = 50
unit = "ps"

[[spec]]
name = "vod_change"
figure = "dc.vod_change_mv"
max = 50
unit = "mV"

[[spec]]
name = "vos_change"
figure = "dc.vos_change_mv"
max = 50
unit = "mV"

[[spec]]
name = "short_circuit_current"
figure = "short.i_os_ma"
max = 24
unit = "mA"

[[spec]]
name = "short_circuit_differential"
figure = "short.i_osd_ma"
max = 12
unit = "mA"

[[spec]]
name = "short_supply_steady"
figure = "short.short_ripple_ma"
max = 0.5
unit = "mA"

[[spec]]
name = "short_recovery"
figure = "short.recovery_ns"
max = 1000
unit = "ns"

[[spec]]
name = "limit_replica_ratio"
figure = "limit.replica_ratio"
max = 0.5

[[spec]]
name = "disabled_output_current"
figure = "disabled.ioz_ua"
max = 10
unit = "uA"
