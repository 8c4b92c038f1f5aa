No run of the crossings configuration is recorded here yet; make crossings writes this table from
one, and names the run.
