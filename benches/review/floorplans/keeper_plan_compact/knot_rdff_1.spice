../../netlists/keeper_plan.spice