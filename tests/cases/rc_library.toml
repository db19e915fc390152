[RC_STAGE]
function = "A"
drive = 1
