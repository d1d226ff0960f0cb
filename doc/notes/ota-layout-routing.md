# OTA layout: blocked drops in the router

Each row of the layout script brings its nets out on met2 trunks, and the router drops on met3 from every trunk to a met4 bus of the net. In the first version a trunk spanned only the columns of its own net. At the centre column of the mirror load, the drains of the middle units (stage1 in the outer rows, push in the middle row) had trunks only 0.4 um long, stacked at one x. The stage1 drops from the outer rows then covered the only place where the push trunk could drop, and the script stopped with "no route for push". The settle gate bars of the small hold-off devices failed in the same way.

Every trunk is now stretched along its track up to its neighbours, and gate trunks likewise, so the router can drop anywhere along the row. Drops of one net may now overlap, and terminals with the least room are placed first. The script has routed every net since.
