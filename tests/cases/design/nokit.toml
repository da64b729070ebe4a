kit = "nokit"
