# sign-off configuration written for the cross-check tests: only the fixture of js_ecrl_xor2
[library]
cells = ["js_ecrl_xor2"]

[[cell]]
name = "js_ecrl_xor2"
fixture = """
Rwell1_pc PC well1_n 2000
Xwell1 well1_n VSS ddnwpsub ab=2.7p pb=7.8u
"""
