kit = "ihp-sg13g2"
# ÿþ
