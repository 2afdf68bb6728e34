// Akerin bring-up scenarios of the logic bench
#pragma once

#include <cstdio>
#include <string>

#include "akerin_bus.h"

namespace akerin {

// Parameters the bench hands a scenario.
struct ScenarioArgs {
  unsigned band = 0;       // override band
  unsigned ratio = 12;     // ratio of power_up_n and the new ratio of ratio_change
  unsigned windows = 110;  // lock windows watched by hold_lock
};

// Runs one scenario to its end; returns true when every check of the driver passed. The log's times
// are the host timer's, in ns.
bool run_scenario(const std::string& name, const ScenarioArgs& args, Bus& bus, std::FILE* log);

bool scenario_known(const std::string& name);

}  // namespace akerin
