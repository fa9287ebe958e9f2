# cpu_config.toml   benches and CPU rows of a small sign-off, test case

[[bench]]
name    = "osc"
command = "python3 -m benches.run osc"

[[bench]]
name    = "loop"
command = "python3 -m benches.run loop"

[[bench]]
name    = "wake"
command = "python3 -m benches.run wake"

[[bench]]
name    = "logic"
command = "python3 -m benches.run logic"

[[spec]]
name    = "lock_time"
figure  = "loop.lock_ns"
max     = 1000

[[spec]]
name    = "cpu_osc"
figure  = "osc.cpu_minutes"
stretch = true
at      = { temp = [0, 100] }

[[spec]]
name    = "cpu_loop"
figure  = "loop.cpu_minutes"
stretch = true

[[spec]]
name    = "cpu_wake"
figure  = "wake.cpu_minutes"
stretch = true
at      = { temp = 100 }
corners = ["ss"]
