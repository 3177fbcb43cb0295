// ----------------------------------------------------------------------------
// test_rules.cpp: rule table reader
// ----------------------------------------------------------------------------
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "common.h"
#include "netlist/cdl.h"

using namespace apsis;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("rule table holds every value the generator reads", "[rules]") {
  Rules rules = kit_rules();
  REQUIRE(rules["gate_space"] == 180);
  REQUIRE(rules.all().at("gate_space").name == "Gat.b");
  REQUIRE_NOTHROW(Tech(rules));
}

TEST_CASE("rule table fails on a missing rule", "[rules]") {
  std::string text = read_text(source_path("tech/sg13g2.rules"));
  auto at = text.find("gate_space ");
  text.erase(at, text.find('\n', at) - at);
  Rules rules = Rules::parse(text, "rules");
  REQUIRE_THROWS_WITH(Tech(rules), ContainsSubstring("missing rule gate_space"));
}

TEST_CASE("rule table fails on a garbled line", "[rules]") {
  REQUIRE_THROWS_WITH(Rules::parse("gate_space 180 Gat.b\n", "r"), ContainsSubstring("expected"));
  REQUIRE_THROWS_WITH(Rules::parse("gate_space 0.18 Gat.b 5.8\n", "r"), ContainsSubstring("not a whole number"));
  REQUIRE_THROWS_WITH(Rules::parse("a 1 A 1\na 2 A 1\n", "r"), ContainsSubstring("duplicate"));
  REQUIRE_THROWS_WITH(Rules::read(source_path("tech/nokit.rules")), ContainsSubstring("cannot read"));
}
