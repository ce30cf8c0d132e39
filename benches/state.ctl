*-------------------------------------------------------------------------------
* state.ctl  static select levels for state $n
*-------------------------------------------------------------------------------
* n = 1 + 2 nsel1 + nsel0; vhi holds the supply's level
  if $n = 1
    alter vs1 dc = 0
    alter vs0 dc = 0
  end
  if $n = 2
    alter vs1 dc = 0
    alter vs0 dc = $vhi
  end
  if $n = 3
    alter vs1 dc = $vhi
    alter vs0 dc = 0
  end
  if $n = 4
    alter vs1 dc = $vhi
    alter vs0 dc = $vhi
  end
