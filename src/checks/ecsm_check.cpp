#include "checks/ecsm_check.h"

#include "deck/deck.h"
#include "jobs/jobs.h"
#include "liberty/liberty.h"
#include "logic/function.h"
#include "measure/measure.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iomanip>
#include <map>
#include <sstream>

namespace dc {

std::size_t EcsmCheckResult::misses() const {
  std::size_t count = 0;
  for (const auto& row : rows) count += !row.withheld && row.ran && !row.error.met();
  return count;
}

namespace {

std::string number(double value) { return spiceNumber(value); }
std::string lower(const std::string& text) { return nodeName(text); }

std::string pwlText(const std::vector<std::pair<double, double>>& points) {
  std::ostringstream out;
  for (std::size_t k = 0; k < points.size(); ++k) out << (k ? " " : "") << number(points[k].first) << " " << number(points[k].second);
  return out.str();
}

const char* edgeWord(bool rises) { return rises ? "rise" : "fall"; }

EcsmRow arcRow(const std::string& cell, const std::string& related, const std::string& output,
               const std::string& sense, bool outputRises) {
  EcsmRow row;
  row.cell = cell;
  row.related = related;
  row.output = output;
  row.sense = sense;
  row.outputRises = outputRises;
  return row;
}

}  // namespace

std::string playbackDeck(const EcsmPoint& p, const EcsmCheckOptions& options, const KitSubckt& subckt,
                         const KitHeader& th, const std::vector<std::string>& netlists, const std::string& templateText,
                         std::vector<std::string>& expected) {
  if (!p.group) throw EcsmError(p.cell + ": a playback point without its timing group");
  const double vdd = options.mission.operating.vdd;
  const ArcGroup& group = *p.group;
  const double lowerShare = th.slewLowerRise, upperShare = th.slewUpperRise;
  const double full = p.slewNs / ((upperShare - lowerShare) / th.slewDerate) * 1e-9;

  // Place the input edge so that the waveform starts after time zero
  std::vector<std::pair<double, double>> relative = waveformPwl(p.levels, p.played, 1.0, vdd, p.outputRises);
  const double earliest = relative[1].first - 1.0;             // the waveform's start, from the threshold crossing
  const double edgeStart = std::max(0.1e-9, 0.05e-9 - earliest - full / 2);
  const double t50 = edgeStart + full / 2;
  const auto pwl = waveformPwl(p.levels, p.played, t50, vdd, p.outputRises);
  const double lastRelative = pwl.back().first - t50;
  const double stop = t50 + 2 * std::max(lastRelative, 0.1e-9) + 1e-9;
  const double maxStep = (stop - edgeStart) / 1000;
  const double inThreshold = th.inputRise * vdd;

  std::ostringstream inputs, direct, receivers, measures, netlistLines;
  for (const auto& path : netlists) netlistLines << ".include \"" << path << "\"\n";
  auto ramp = [&](bool rises) {
    double from = rises ? 0 : vdd, to = rises ? vdd : 0;
    return "pwl(0 " + number(from) + " " + number(edgeStart) + " " + number(from) + " " +
           number(edgeStart + full) + " " + number(to) + ")";
  };
  inputs << "vinref inref 0 " << ramp(true) << "\n";

  const std::vector<double> levels = crossingOrder(p.outputRises);
  const std::string outEdge = edgeWord(p.outputRises);
  const std::string receiverEdge = edgeWord(!p.outputRises);
  for (std::size_t s = 0; s < group.states.size(); ++s) {
    const auto& state = group.states[s];
    const bool inputRises = state.positive ? p.outputRises : !p.outputRises;
    const std::string in = "in" + std::to_string(s);
    inputs << "vin" << s << " " << in << " 0 " << ramp(inputRises) << "\n";
    for (const char* copy : {"d", "r"}) {
      if (std::string(copy) == "r" && !p.receiver) continue;
      std::ostringstream line;
      line << "x" << copy << s;
      for (const auto& port : subckt.ports) {
        std::string node;
        if (port == group.related) node = in;
        else if (port == group.output) node = std::string("y") + copy + std::to_string(s);
        else {
          for (const auto& [pin, high] : state.inputs)
            if (pin == port) node = high ? "high" : "vgnd";
          if (node.empty()) {
            bool supply = port == "VGND" || port == "VNB" || port == "VPB" || port == "VPWR";
            node = supply ? lower(port) : std::string("o") + copy + std::to_string(s) + "_" + lower(port);
            if (!supply) (std::string(copy) == "d" ? direct : receivers)
                             << "c" << node << " " << node << " 0 " << number(p.loadPf * 1e-12) << "\n";
          }
        }
        line << " " << node;
      }
      line << " " << subckt.name << "\n";
      (std::string(copy) == "d" ? direct : receivers) << line.str();
    }
    direct << "cyd" << s << " yd" << s << " 0 " << number(p.loadPf * 1e-12) << "\n";
    for (std::size_t j = 0; j < levels.size(); ++j) {
      const std::string name = "d" + std::to_string(s) + "_" + std::to_string(j);
      measures << "meas tran " << name << " trig v(" << in << ") val=" << number(inThreshold) << " "
               << edgeWord(inputRises) << "=1 targ v(yd" << s << ") val=" << number(levels[j] * vdd) << " " << outEdge
               << "=1\nprint " << name << "\n";
      expected.push_back(name);
    }
    if (p.receiver) {
      receivers << "cyr" << s << " yr" << s << " 0 " << number((p.loadPf - p.receiverCapacitancePf) * 1e-12) << "\n";
      receivers << "xrecv" << s << " yr" << s << " vgnd vnb vpb vpwr zr" << s << " " << options.receiver << "\n";
      receivers << "czr" << s << " zr" << s << " 0 " << number(options.receiverLoadPf * 1e-12) << "\n";
      const std::string name = "r" + std::to_string(s);
      measures << "meas tran " << name << " trig v(" << in << ") val=" << number(inThreshold) << " "
               << edgeWord(inputRises) << "=1 targ v(zr" << s << ") val=" << number(th.outputRise * vdd) << " "
               << receiverEdge << "=1\nprint " << name << "\n";
      expected.push_back(name);
    }
  }
  for (std::size_t j = 0; j < levels.size(); ++j) {
    const std::string name = "p_" + std::to_string(j);
    measures << "meas tran " << name << " trig v(inref) val=" << number(inThreshold) << " rise=1 targ v(play) val="
             << number(levels[j] * vdd) << " " << outEdge << "=1\nprint " << name << "\n";
    expected.push_back(name);
  }
  if (p.receiver) {
    receivers << "xrecvp play vgnd vnb vpb vpwr zp " << options.receiver << "\n";
    receivers << "czp zp 0 " << number(options.receiverLoadPf * 1e-12) << "\n";
    measures << "meas tran rp trig v(inref) val=" << number(inThreshold) << " rise=1 targ v(zp) val="
             << number(th.outputRise * vdd) << " " << receiverEdge << "=1\nprint rp\n";
    expected.push_back("rp");
  }

  std::ostringstream title;
  title << "duty-corner ECSM playback, " << p.cell << " " << group.related << " to " << group.output << " "
        << outEdge << " at " << options.mission.name << ", " << p.place << " centre, slew " << p.slewNs
        << " ns, load " << p.loadPf << " pF";
  std::map<std::string, std::string> values{
      {"TITLE", title.str()},
      {"PROCESS", options.mission.operating.process},
      {"MODEL_LIBRARY", options.kit.models},
      {"MODELS", modelSection(options.kit.models, options.mission.operating.process)},
      {"NETLISTS", netlistLines.str()},
      {"TEMP", number(options.mission.operating.tempC)},
      {"OPTIONS", options.spiceOptions},
      {"VDD", number(vdd)},
      {"INPUTS", inputs.str()},
      {"PLAY_PWL", pwlText(pwl)},
      {"DIRECT", direct.str()},
      {"RECEIVERS", receivers.str()},
      {"TSTEP", number(maxStep / 10)},
      {"TSTOP", number(stop)},
      {"TMAX", number(maxStep)},
      {"MEASURES", measures.str()},
  };
  return fillTemplate(templateText, values, options.deckTemplate);
}

LeftOutCheck checkLeftOut(const LibertyGroup& library, const std::vector<std::string>& cells,
                          const std::string& corner, const std::string& pendingText) {
  LeftOutCheck check;
  std::vector<std::string> seen;
  for (const auto& cell : cells) {
    const LibertyGroup* cellGroup = library.child("cell", cell);
    if (!cellGroup) continue;
    for (const auto* pin : cellGroup->children("pin"))
      for (const auto* timing : pin->children("timing")) {
        const std::string* related = timing->find("related_pin");
        const std::string* sense = timing->find("timing_sense");
        if (!related || !sense) throw EcsmError(cell + ": a timing group without related_pin or timing_sense");
        for (bool rises : {true, false}) {
          auto transitions = timing->children(rises ? "rise_transition" : "fall_transition");
          if (transitions.size() != 1) throw EcsmError(cell + ": not one transition table of each edge");
          const std::string key = ecsmPendingKey(corner, cell, *related, pin->names.front(), *sense, rises);
          seen.push_back(key);
          const bool hasWaveforms = !transitions.front()->children("ecsm_waveform").empty();
          const bool listed = pendingHasRow(pendingText, key);
          if (!hasWaveforms && listed)
            check.listed.push_back({key, cell, *related, pin->names.front(), *sense, rises});
          if (!hasWaveforms && !listed)
            check.failures.push_back(key + ": the table has no waveforms and signoff/pending has no row for it");
          if (hasWaveforms && listed)
            check.failures.push_back(key + ": signoff/pending holds the row, but the table has its waveforms");
        }
      }
  }
  const std::string prefix = "build:ecsm:" + corner + "/";
  for (const auto& [key, reason] : readPendingRows(pendingText).reasons) {
    if (key.rfind(prefix, 0) != 0) continue;
    const std::string cell = key.substr(prefix.size(), key.find('/', prefix.size()) - prefix.size());
    if (std::find(cells.begin(), cells.end(), cell) == cells.end()) continue;
    if (std::find(seen.begin(), seen.end(), key) == seen.end())
      check.failures.push_back(key + ": signoff/pending holds the row, but it names no table of the library");
  }
  return check;
}

EcsmCheckResult runEcsmCheck(const EcsmCheckOptions& options, std::ostream& log) {
  const Mission& mission = options.mission;
  KitLiberty kitLiberty(options.kit.liberty(kitCornerName(mission.operating)));
  const KitHeader& th = kitLiberty.header();
  // One ramp and one set of thresholds serve both edges of every deck
  if (th.inputRise != th.inputFall || th.outputRise != th.outputFall || th.slewLowerRise != th.slewLowerFall ||
      th.slewUpperRise != th.slewUpperFall)
    throw EcsmError(options.kit.liberty(kitCornerName(mission.operating)) +
                    ": thresholds that differ between rising and falling edges are not handled");
  const LibertyGroup library = readLibertyFile(options.libraryPath);
  const std::string templateText = readText(options.deckTemplate);
  const std::string receiverNetlist =
      std::filesystem::absolute(options.netlistDir + "/" + options.receiver + ".sp").string();
  EcsmCheckResult result;

  // PLAN
  struct Planned {
    EcsmPoint point;
    std::vector<ArcGroup> groups;   // keeps the group alive
    KitSubckt subckt;
    bool withheld = false;
  };
  std::vector<Planned> planned;
  if (!library.child("cell", options.receiver))
    throw EcsmError(options.libraryPath + " lacks the receiver " + options.receiver);
  if (options.fragmentDir.empty()) throw EcsmError("no folder of fragments to play withheld waveforms back from");

  // The three centres of one transition table with waveforms
  auto planTable = [&](const std::string& cell, const ArcGroup& group, const LibertyGroup& timing, bool rises,
                       bool withheld) {
    const char* table = rises ? "rise_transition" : "fall_transition";
    auto transitions = timing.children(table);
    const std::string where = cell + " " + group.related + " to " + group.output + " " + table;
    const WaveformTable waves = readWaveforms(*transitions.front(), rises, where);
    const std::size_t rows = waves.index1.size(), columns = waves.index2.size();
    if (rows < 2 || columns < 2) throw EcsmError(where + ": the grid has no grid cell");
    const std::vector<std::pair<std::string, std::pair<std::size_t, std::size_t>>> places{
        {"first", {0, 0}}, {"middle", {(rows - 2) / 2, (columns - 2) / 2}}, {"last", {rows - 2, columns - 2}}};
    const double receiverPf =
        libraryValue(library, options.receiver, "A", rises ? "rise_capacitance" : "fall_capacitance");
    for (const auto& [place, at] : places) {
      Planned item;
      item.groups = {group};
      item.subckt = readSubckt(options.kit.spice, cell);
      item.withheld = withheld;
      EcsmPoint& p = item.point;
      p.cell = cell;
      p.outputRises = rises;
      p.place = place;
      p.slewNs = 0.5 * (waves.index1[at.first] + waves.index1[at.first + 1]);
      p.loadPf = 0.5 * (waves.index2[at.second] + waves.index2[at.second + 1]);
      p.levels = waves.levels;
      p.played = interpolateWaveform(waves, p.slewNs, p.loadPf);
      p.receiverCapacitancePf = receiverPf;
      p.receiver = p.loadPf >= receiverPf;
      planned.push_back(std::move(item));
    }
  };
  auto timingOf = [&](const LibertyGroup& cellGroup, const ArcGroup& group, const std::string& source) {
    const LibertyGroup* pinGroup = cellGroup.child("pin", group.output);
    const LibertyGroup* timing = pinGroup ? matchingTiming(*pinGroup, group.related, group.timingSense) : nullptr;
    if (!timing) throw EcsmError(source + " lacks " + cellGroup.names.front() + " " + group.related + " to " + group.output);
    for (bool rises : {true, false})
      if (timing->children(rises ? "rise_transition" : "fall_transition").size() != 1)
        throw EcsmError(cellGroup.names.front() + ": not one transition table of each edge");
    return timing;
  };

  // Tables without waveforms in the library: left out by refinement, or withheld by their row at the merge
  const LeftOutCheck leftOut = checkLeftOut(library, options.cells, mission.name, options.pendingText);
  result.failures = leftOut.failures;
  std::map<std::string, LibertyGroup> fragments;
  for (const auto& table : leftOut.listed) {
    result.leftOut.push_back(table.key);
    EcsmRow row = arcRow(table.cell, table.related, table.output, table.sense, table.outputRises);
    row.ran = false;
    row.leftOut = true;
    result.rows.push_back(row);

    const std::string source = options.fragmentDir + "/" + table.cell + ".lib";
    if (!fragments.count(table.cell)) fragments.emplace(table.cell, readFragment(readText(source), table.cell, source));
    const std::vector<ArcGroup> groups = matchArcs(kitLiberty.cell(table.cell));
    const ArcGroup* group = nullptr;
    for (const auto& candidate : groups)
      if (candidate.related == table.related && candidate.output == table.output &&
          candidate.timingSense == table.sense)
        group = &candidate;
    if (!group) throw EcsmError(table.key + ": the kit has no such timing group");
    const LibertyGroup* timing = timingOf(fragments.at(table.cell), *group, source);
    if (timing->children(table.outputRises ? "rise_transition" : "fall_transition").front()->children("ecsm_waveform").empty())
      continue;
    result.withheld.push_back(table.key);
    planTable(table.cell, *group, *timing, table.outputRises, true);
  }

  // The library's own waveforms: the first group with waveforms, per edge of each cell
  for (const auto& cell : options.cells) {
    if (!library.child("cell", cell)) {
      result.absent.push_back(cell);
      continue;
    }
    for (const auto& line : waveformMismatches(library, cell, th)) result.mismatches.push_back(line);
    const std::vector<ArcGroup> groups = matchArcs(kitLiberty.cell(cell));
    if (groups.empty()) throw EcsmError(cell + ": no timing group");
    const LibertyGroup* cellGroup = library.child("cell", cell);
    std::vector<const LibertyGroup*> timings;
    for (const auto& group : groups) timings.push_back(timingOf(*cellGroup, group, options.libraryPath));
    for (bool rises : {true, false})
      for (std::size_t g = 0; g < groups.size(); ++g) {
        auto transition = timings[g]->children(rises ? "rise_transition" : "fall_transition").front();
        if (transition->children("ecsm_waveform").empty()) continue;   // left out or withheld, each with its row
        planTable(cell, groups[g], *timings[g], rises, false);
        break;
      }
  }

  // RUN
  std::vector<Job> jobs;
  const std::string baseDir = std::filesystem::absolute(".").string();
  for (std::size_t n = 0; n < planned.size(); ++n) {
    Planned& item = planned[n];
    item.point.group = &item.groups.front();
    std::vector<std::string> netlists{
        std::filesystem::absolute(options.netlistDir + "/" + item.point.cell + ".sp").string()};
    if (item.point.receiver && item.point.cell != options.receiver) netlists.push_back(receiverNetlist);
    Job job;
    job.name = "ecsm-" + std::to_string(n + 1);
    job.deckText = playbackDeck(item.point, options, item.subckt, th, netlists, templateText, job.expected);
    job.baseDir = baseDir;
    jobs.push_back(job);
  }
  log << mission.name << ": ECSM playback of " << options.cells.size() << " cells, " << jobs.size() << " decks on "
      << options.workers << " workers" << std::endl;
  PoolOptions poolOptions;
  poolOptions.runRoot = options.runRoot;
  poolOptions.workers = std::max(1, options.workers);
  poolOptions.cacheRoot = options.cacheRoot;
  Pool pool(poolOptions);
  const std::vector<JobResult> results = pool.run(jobs);

  // COMPARE
  for (std::size_t n = 0; n < planned.size(); ++n) {
    const EcsmPoint& p = planned[n].point;
    const JobResult& r = results[n];
    if (!r.ok) throw EcsmError(jobs[n].name + " failed: " + r.error + " (deck " + r.deckPath + ", log " + r.logPath + ")");
    const ArcGroup& group = *p.group;
    const std::vector<double> levels = crossingOrder(p.outputRises);
    const std::size_t middle = std::find(levels.begin(), levels.end(), 0.5) - levels.begin();
    auto value = [&](const std::string& name) {
      auto found = r.values.find(name);
      if (found == r.values.end()) throw EcsmError(jobs[n].name + ": " + name + " was not measured");
      return found->second;
    };
    // The direct run's slowest state, by its threshold crossing
    std::size_t slowest = 0;
    for (std::size_t s = 1; s < group.states.size(); ++s)
      if (value("d" + std::to_string(s) + "_" + std::to_string(middle)) >
          value("d" + std::to_string(slowest) + "_" + std::to_string(middle)))
        slowest = s;
    std::vector<double> direct, played;
    for (std::size_t j = 0; j < levels.size(); ++j) {
      direct.push_back(value("d" + std::to_string(slowest) + "_" + std::to_string(j)) * 1e9);
      played.push_back(value("p_" + std::to_string(j)) * 1e9);
    }
    EcsmRow base = arcRow(p.cell, group.related, group.output, group.timingSense, p.outputRises);
    base.withheld = planned[n].withheld;
    base.place = p.place;
    base.slewNs = p.slewNs;
    base.loadPf = p.loadPf;
    base.state = group.states[slowest].label();
    const std::string what = jobs[n].name + " " + p.cell;
    for (const auto& e : compareCrossings(levels, played, levels, direct, what)) {
      EcsmRow row = base;
      row.error = e;
      result.rows.push_back(row);
    }
    EcsmRow receiver = base;
    receiver.receiver = true;
    receiver.ran = p.receiver;
    if (p.receiver) {
      receiver.error.oursNs = value("rp") * 1e9;
      receiver.error.directNs = value("r" + std::to_string(slowest)) * 1e9;
      receiver.error.share =
          std::fabs(receiver.error.oursNs - receiver.error.directNs) / crossingBound(receiver.error.directNs);
    }
    result.rows.push_back(receiver);
  }

  for (const auto& line : staleWithheldRows(result, mission.name)) result.failures.push_back(line);
  return result;
}

std::vector<std::string> staleWithheldRows(const EcsmCheckResult& result, const std::string& corner) {
  std::vector<std::string> stale;
  for (const auto& key : result.withheld) {
    std::size_t figures = 0, misses = 0;
    for (const auto& row : result.rows) {
      if (!row.withheld || !row.ran ||
          ecsmPendingKey(corner, row.cell, row.related, row.output, row.sense, row.outputRises) != key)
        continue;
      ++figures;
      misses += !row.error.met();
    }
    if (figures == 0) stale.push_back(key + ": the row withholds waveforms, but none of them was played back");
    else if (misses == 0)
      stale.push_back(key + ": the row withholds waveforms that meet every playback figure; remove the row");
  }
  return stale;
}

std::string ecsmTable(const EcsmCheckResult& result, const std::string& corner) {
  std::ostringstream out;
  out << "corner\tcell\trelated\toutput\tsense\tedge\tplace\tslew_ns\tload_pf\tstate\tlevel\tours_ns\tdirect_ns\tshare"
         "\tmet\n";
  for (const auto& row : result.rows) {
    if (row.withheld) continue;   // the library's table has no waveforms, and its left-out row stands for it
    if (row.leftOut) {
      out << corner << "\t" << row.cell.substr(row.cell.find("__") + 2) << "\t" << row.related << "\t" << row.output
          << "\t" << row.sense << "\t" << edgeWord(row.outputRises) << "\t-\t-\t-\t\tleft-out\t-\t-\t-\tleft-out\n";
      continue;
    }
    out << corner << "\t" << row.cell.substr(row.cell.find("__") + 2) << "\t" << row.related << "\t" << row.output
        << "\t" << row.sense << "\t" << edgeWord(row.outputRises) << "\t" << row.place << "\t" << number(row.slewNs)
        << "\t" << number(row.loadPf) << "\t" << row.state << "\t";
    if (row.receiver) out << "receiver";
    else out << number(row.error.level);
    if (!row.ran) out << "\t-\t-\t-\tnot-run\n";
    else
      out << "\t" << number(row.error.oursNs) << "\t" << number(row.error.directNs) << "\t" << number(row.error.share)
          << "\t" << (row.error.met() ? "yes" : "no") << "\n";
  }
  return out.str();
}

std::string ecsmReport(const EcsmCheckResult& result, const std::string& corner, const std::string& command) {
  std::ostringstream out;
  out << "# ECSM playback at " << corner << "\n\n";
  out << "Made by `" << command << "`. For the first timing group of each cell, on both output edges, the library's "
         "waveform at the centre of the first, a middle and the last grid cell is interpolated, played back as a PWL "
         "source and compared level by level with a direct run of the cell's slowest state there, and a clkinv_8 "
         "driven by it is compared with one driven by the cell. Bound: 5 % of the direct time or 2 ps, whichever is "
         "larger.\n\n";
  for (const auto& cell : result.absent)
    out << cell << " is not in the library at this corner, so it was not played back.\n\n";
  if (!result.leftOut.empty()) {
    out << "Transition tables whose waveforms were left out, each with its row on signoff/pending:\n\n";
    for (const auto& key : result.leftOut)
      out << "- " << key
          << (std::find(result.withheld.begin(), result.withheld.end(), key) == result.withheld.end()
                  ? " (left out by grid refinement)\n"
                  : " (withheld by the row at the merge; the fragment's waveforms are played back below, marked "
                    "withheld, and do not count as misses of the library)\n");
    out << "\n";
  }
  if (!result.failures.empty()) {
    out << "Failures:\n\n";
    for (const auto& line : result.failures) out << "- " << line << "\n";
    out << "\n";
  }
  if (result.mismatches.empty())
    out << "Every stored waveform reaches the output threshold at its delay and spans the slew thresholds in its "
           "slew.\n\n";
  else {
    out << "Waveforms that disagree with their tables:\n\n";
    for (const auto& line : result.mismatches) out << "- " << line << "\n";
    out << "\n";
  }
  out << "| Cell | Arc | Edge | Place | Slew (ns) | Load (pF) | State | Level | Played (ns) | Direct (ns) | Share |\n";
  out << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : result.rows) {
    if (row.leftOut) {
      out << "| " << row.cell << " | " << row.related << " to " << row.output << " (" << row.sense << ") | "
          << edgeWord(row.outputRises) << " | | | | | | waveforms left out, with the row on signoff/pending | | |\n";
      continue;
    }
    out << "| " << row.cell << " | " << row.related << " to " << row.output << " (" << row.sense << ") | "
        << edgeWord(row.outputRises) << " | " << row.place << " | " << number(row.slewNs) << " | "
        << number(row.loadPf) << " | " << row.state << " | " << (row.receiver ? "receiver" : number(row.error.level))
        << " | ";
    if (!row.ran) out << "not run: the load is below the receiver's input capacitance | | |\n";
    else
      out << number(row.error.oursNs) << " | " << number(row.error.directNs) << " | " << std::fixed
          << std::setprecision(2) << row.error.share << (row.error.met() ? "" : " (miss)")
          << (row.withheld ? " withheld" : "") << std::defaultfloat << " |\n";
  }
  std::size_t withheld = 0, withheldMisses = 0;
  for (const auto& row : result.rows) {
    withheld += row.withheld;
    withheldMisses += row.withheld && row.ran && !row.error.met();
  }
  out << "\n" << result.rows.size() - withheld << " figures of the library, " << result.misses()
      << " past the bound.";
  if (withheld) out << " " << withheld << " figures of withheld waveforms, " << withheldMisses << " past the bound.";
  out << "\n";
  return out.str();
}

}  // namespace dc
