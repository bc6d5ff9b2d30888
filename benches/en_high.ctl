* Hold en high from t = 0, so that every following tran starts from the en-high operating point and no
* start-up is simulated. The RF decks include this inside .control after their op; the startup and
* function benches keep the fixture's enable step.
setplot const
let core = @vcore[dc]
alter @ven[pulse] = [ $&core $&core 0 100p 100p 1 1 ]
