include = "signoff/pll.limits.toml"

[[bench]]
name = "div2"
command = "python3 benches/div2.py"
cell = ["div2"]

[[spec]]
name = "div2_count"
figure = "div2.fail_count"
max = 0
about = "input frequencies that div2 does not divide exactly by two"
