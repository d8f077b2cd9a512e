# two rows in the form of the locked limits
[[spec]]
name = "enc_10pf"
figure = "enc.enc_10pf_e"
max = 450
unit = "e"
about = "ENC at 10 pF"

[[spec]]
name = "model_agreement"
figure = "model.model_error_pct"
max = 15
unit = "%"
about = "Model against transistors"
