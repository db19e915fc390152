[rule]
activ_width = { value = 0.15, rule = "Act.a"
