# Small gm/ID tables

The two tables here are a cut of the full tables at tt, for the unit tests. They were written by

    ddasizer tables --corners tt --lengths 0.35,0.5,2,10 --vsb 0,0.6 --out build/cases_gmid

and copied here without the run folders.
