.. |plots run| replace:: ``python3 tools/plots.py`` (make plots) on the design of commit a05e14e, 562 CPU s
.. |plots corners| replace:: tt, ss_cold, ff_hot
.. |supply corners| replace:: tt, ss_cold, ff_hot
